* Bias and pump idle at one code with VCTRL held: the operating point that starts a mismatch seed's transient
.include header.spice
.include cells.spice
.include drivers.spice
.include params.spice
.include run.spice

vdd vdd 0 {vdd}

* CONTROLS
.include pump_controls.spice

* BIAS AND PUMP, UP AND DN LOW AS THE PFD HOLDS THEM IN RESET
* The instance names are the transient deck's, so every node name carries over.
xbias high ibias vdd 0 mamvo_bias
xpump low high low high code0 code1 code2 code3 code4 code5 high ibias pump vdd 0 mamvo_cp
vhold pump 0 {vstart}

* With a dump switch wired to VSS at ff, Newton's operating point failed for most seeds, and so did a sweep of
* VCTRL with KLU for one seed, whose point the default solver finds. The sweep runs from the window's low end,
* as in the DC sweep of the bits, and its last point is the one wanted.
.dc vhold {window_low} {vstart} {(vstart - window_low) / 10}
.control
run
set wr_singlescale
set wr_vecnames
wrdata idle.txt all
.endc
.end
