* loop settling run: PFD, bias, pump and filter on transistors; ring and divider behavioural, fitted at this corner
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice
.include vco_fit.spice

.include loop_front.spice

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

* initial.spice holds the operating point of the front end from loop_settle_op.sp, with the filter preset.
.include initial.spice
* The kit's FinFET charges lie far below the default chgtol of 10 fC, and with it the step collapses once it
* grows past a few ps. 0.1 fC keeps the step control stable. minbreak lets breakpoints of the bridges and the
* behavioural ring lie close together.
.option method=trap klu minbreak=1e-15 chgtol=1e-16
* The operating point does not converge with d_osc in the circuit, so the run starts from the front end's own
* operating point, taken without the behavioural blocks.
.tran 5p {tstop} 0 {max_step} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(fb) v(vctrl) v(xlf.vc1) v(up) v(dn)
.endc
.end
