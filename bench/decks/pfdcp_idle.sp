* Bias and pump idle at one code with VCTRL held: the operating point that starts a mismatch seed's transient
.include header.spice
.include cells.spice
.include drivers.spice
.include params.spice
.include run.spice

vdd vdd 0 {vdd}

* CONTROLS
vhigh high_s 0 {vdd}
vlow low_s 0 0
xhigh high_s high vdd 0 bench_driver
xlow low_s low vdd 0 bench_driver
v0 code0_s 0 {bit0*vdd}
v1 code1_s 0 {bit1*vdd}
v2 code2_s 0 {bit2*vdd}
v3 code3_s 0 {bit3*vdd}
v4 code4_s 0 {bit4*vdd}
v5 code5_s 0 {bit5*vdd}
x0 code0_s code0 vdd 0 bench_driver
x1 code1_s code1 vdd 0 bench_driver
x2 code2_s code2 vdd 0 bench_driver
x3 code3_s code3 vdd 0 bench_driver
x4 code4_s code4 vdd 0 bench_driver
x5 code5_s code5 vdd 0 bench_driver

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
