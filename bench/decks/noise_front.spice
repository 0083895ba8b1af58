* PFD driving the bias and pump at lock, VCTRL held, for the noise bench

* CONTROLS
.include pump_controls.spice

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
