* PFD driving the bias and pump at lock, VCTRL held, for the noise bench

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

* INPUTS
* ref_s and fb_s come from the deck; each reaches the PFD through two kit inverters.
xref ref_s ref vdd 0 bench_driver
xfb fb_s fb vdd 0 bench_driver

* FRONT END
xpfd ref fb up upb dn dnb vdd 0 mamvo_pfd
xbias high ibias vdd 0 mamvo_bias
xpump up upb dn dnb code0 code1 code2 code3 code4 code5 high ibias vctrl vdd 0 mamvo_cp
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_ibias ibias 0 {cwire}

* VCTRL AT LOCK
* The filter's voltage moves by well under a millivolt in a cycle at lock, so a source holds it.
vhold vctrl 0 {vlock}
