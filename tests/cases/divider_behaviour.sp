* behavioural divider through d_cosim, counting an ideal 4 GHz clock
.include run.spice

* The run folder holds divider_behaviour.vvp and a run.spice that gives vdd, tstop and vco_period.

vvco vco 0 pulse(0 {vdd} {vco_period/4} 10p 10p {vco_period/2 - 10p} {vco_period})
vreset rst_n 0 pwl(0 0 {3*vco_period} 0 {3*vco_period + 10p} {vdd})

abridge [vco rst_n] [vco_digital rst_n_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
adivider [vco_digital rst_n_digital] [fb_digital] divider
.model divider d_cosim simulation="ivlng" sim_args=["divider_behaviour.vvp"] delay=20p
aoutput [fb_digital] [fb] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
rfb fb 0 100k

.option method=trap minbreak=1e-15
.tran 1p {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vco) v(fb)
.endc
.end
