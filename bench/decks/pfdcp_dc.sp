* pump currents over the control window, one pump up, one down, one idle
.include header.spice
.include cells.spice
.include drivers.spice
.include params.spice
.include run.spice

vdd vdd 0 {vdd}
vhigh high_s 0 {vdd}
vlow low_s 0 0
xhigh high_s high vdd 0 bench_driver
xlow low_s low vdd 0 bench_driver

* CODE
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

* PUMPS: up on, down on, both off
xbias_up high ibias_up vdd 0 mamvo_bias
xpump_up high low low high code0 code1 code2 code3 code4 code5 high ibias_up out_up vdd 0 mamvo_cp
xbias_dn high ibias_dn vdd 0 mamvo_bias
xpump_dn low high high low code0 code1 code2 code3 code4 code5 high ibias_dn out_dn vdd 0 mamvo_cp
xbias_off high ibias_off vdd 0 mamvo_bias
xpump_off low high low high code0 code1 code2 code3 code4 code5 high ibias_off out_off vdd 0 mamvo_cp

* OUTPUT HELD BY THE SWEEP, current sensed per pump
vctrl vx 0 {window_low}
vup vx out_up 0
vdn vx out_dn 0
voff vx out_off 0

* The first point needs a hint when most bits are off
.nodeset v(xpump_up.vbp)={vdd - 0.27} v(xpump_dn.vbp)={vdd - 0.27} v(xpump_off.vbp)={vdd - 0.27}
.dc vctrl {window_low} {window_high} 0.01
.control
run
set wr_singlescale
set wr_vecnames
wrdata sweep.txt i(vup) i(vdn) i(voff)
.endc
.end
