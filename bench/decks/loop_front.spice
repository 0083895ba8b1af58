* Loop front end of the settling run: reference, codes, PFD, bias, pump and filter

* REFERENCE
vref ref_ideal 0 pulse(0 {vdd} {ref_delay} 20p 20p {0.5/fref - 20p} {1/fref})
xref ref_ideal ref vdd 0 bench_driver

* STATIC CODES
vicp0 icp0_ideal 0 {icp0*vdd}
vicp1 icp1_ideal 0 {icp1*vdd}
vicp2 icp2_ideal 0 {icp2*vdd}
vicp3 icp3_ideal 0 {icp3*vdd}
vicp4 icp4_ideal 0 {icp4*vdd}
vicp5 icp5_ideal 0 {icp5*vdd}
vcpen cpen_ideal 0 {cpen*vdd}
ven en_ideal 0 {vdd}
vlow low_ideal 0 0
xicp0 icp0_ideal icp0 vdd 0 bench_driver
xicp1 icp1_ideal icp1 vdd 0 bench_driver
xicp2 icp2_ideal icp2 vdd 0 bench_driver
xicp3 icp3_ideal icp3 vdd 0 bench_driver
xicp4 icp4_ideal icp4 vdd 0 bench_driver
xicp5 icp5_ideal icp5 vdd 0 bench_driver
xcpen cpen_ideal cpen vdd 0 bench_driver
xen en_ideal en vdd 0 bench_driver
xlow low_ideal low vdd 0 bench_driver

* PHASE DETECTOR, PUMP AND FILTER
xpfd ref fb up upb dn dnb vdd 0 mamvo_pfd
xbias en ibias vdd 0 mamvo_bias
xcp up upb dn dnb icp0 icp1 icp2 icp3 icp4 icp5 cpen ibias vctrl vdd 0 mamvo_cp
xlf vctrl low low low vdd 0 mamvo_lf
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}
cw_ibias ibias 0 {cwire}
cw_vctrl vctrl 0 {cwire}

* FEEDBACK
xfb fb_bridge fb vdd 0 bench_driver
