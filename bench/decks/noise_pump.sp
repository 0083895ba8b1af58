* pump and bias current noise into VCTRL with both sources on, the state of the reset overlap
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice

* The supply is the input that .noise refers its gain to; the output noise does not depend on it.
vdd vdd 0 dc {vdd} ac 1

* CONTROLS
.include pump_controls.spice

* BIAS AND PUMP
* UP and DN high, UPB and DNB low: both sources drive VCTRL
xbias high ibias vdd 0 mamvo_bias
xpump high low high low code0 code1 code2 code3 code4 code5 high ibias pump vdd 0 mamvo_cp
cw_ibias ibias 0 {cwire}

* OUTPUT
* VCTRL is held at lock, and the pump's current through vsense appears as a voltage on current (1 V per A).
vsense pump vctrl 0
vhold vctrl 0 {vlock}
hsense current 0 vsense 1

* START
* The idle pump's bias nodes from the DC sweep at this VCTRL guide the operating point.
.include bias.spice

* KLU breaks .noise, so the default solver stays.
.control
set wr_singlescale
set wr_vecnames
noise v(current) vdd dec 20 1e3 1e12
setplot previous
wrdata pump.txt onoise_spectrum
.endc
.end
