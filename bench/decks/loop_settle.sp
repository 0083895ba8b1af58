* loop settling run: PFD, bias, pump and filter on transistors; ring and divider behavioural, fitted at this corner
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice
.include vco_fit.spice

vsupply vdd 0 {vdd}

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

* BEHAVIOURAL RING AND DIVIDER
* vco_fit.spice holds ring_hz(v), the ring's tuning curve measured at this corner. An oscillator at the ring's
* frequency over the ratio gives the divider's output directly: its phase advances one cycle for every ratio
* cycles of the ring, so each edge falls where a divider's would, with no ring edges to simulate.
* sequence.txt replays the modulator's ratios from its RTL, one state for each edge after reset.
vzero zero 0 0
vreset reset 0 pwl(0 {vdd} {reset_time} {vdd} {reset_time + 10p} 0)
ainput [zero reset] [zero_digital reset_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
asequence [zero_digital] fb_digital reset_digital [ratio4 ratio3 ratio2 ratio1 ratio0] sequence
.model sequence d_state(clk_delay=1p reset_delay=1p state_file="sequence.txt" reset_state=0)
aratio [ratio4 ratio3 ratio2 ratio1 ratio0] [ratio4_a ratio3_a ratio2_a ratio1_a ratio0_a] ratio_bridge
.model ratio_bridge dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
bdivided divided 0 v = ring_hz(v(vctrl)) / 1e9 / max(4, 16*v(ratio4_a) + 8*v(ratio3_a) + 4*v(ratio2_a) + 2*v(ratio1_a) + v(ratio0_a))
adivider divided fb_digital divider
.model divider d_osc(cntl_array=[-1 0.1 1] freq_array=[1e8 1e8 1e9] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)
afb [fb_digital] [fb_bridge] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p
xfb fb_bridge fb vdd 0 bench_driver

.ic v(vctrl)={vpreset} v(xlf.vc1)={vpreset}
* The kit's FinFET charges lie far below the default chgtol of 10 fC, and with it the step collapses once it
* grows past a few ps. 0.1 fC keeps the step control stable. minbreak lets breakpoints of the bridges and the
* behavioural ring lie close together.
.option method=trap klu minbreak=1e-15 chgtol=1e-16
* The operating point does not converge with d_osc in the circuit, so the run starts from the preset
* filter voltages with every other node at 0 V, and the first 0.2 ns power the blocks up.
.tran 5p {tstop} 0 {max_step} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(fb) v(vctrl) v(xlf.vc1) v(up) v(dn)
.endc
.end
