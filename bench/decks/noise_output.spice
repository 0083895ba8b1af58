* phase to output path and divider at 4.0 GHz, N = 16, for the noise bench

* PHASES
* clock_p and clock_n come from the deck; two kit inverters a side give the d2s real edges.
xphase_p clock_p phase_p vdd 0 bench_driver
xphase_n clock_n phase_n vdd 0 bench_driver
cw_phase_p phase_p 0 {cwire}
cw_phase_n phase_n 0 {cwire}

* OUTPUT PATH
* As CLK_IP in the core: its d2s and output buffer into 15 fF of next stage and wire
xd2s_ip phase_p phase_n ip vdd 0 mamvo_d2s
cw_ip ip 0 {cwire}
xobuf_ip ip clk_ip vdd 0 mamvo_obuf
cclk_ip clk_ip 0 15f

* DIVIDER
* The divider's own d2s and the chain at 16 (P and EXT low), DIVCLK loaded as in the divider bench
xd2s_div phase_p phase_n divin vdd 0 mamvo_d2s
cw_divin divin 0 {cwire}
vlow low_s 0 0
xlow low_s low vdd 0 bench_driver
xdiv divin low low low low low low divclk vdd 0 mamvo_div
cdivclk divclk 0 15f
