* Loop front end of the settling run: PFD, bias, pump and filter; each deck sets the reference and the codes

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
