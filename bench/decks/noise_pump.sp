* pump and bias current noise into VCTRL with both sources on, the state of the reset overlap
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice

* The supply is the input that .noise refers its gain to; the output noise does not depend on it.
vdd vdd 0 dc {vdd} ac 1

* CONTROLS
* UP and DN high, UPB and DNB low: both sources drive VCTRL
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

* BIAS AND PUMP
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
