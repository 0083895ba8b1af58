* output path and divider at 4.0 GHz from a supply ramp: edges of both paths
.include header.spice
.include cells.spice
.include drivers.spice
.include mamvo_div.spice
.include run.spice
.include noise_output.spice

* SUPPLY
* The divider's latches have no operating point at -40 C, so the run starts from 0 V with uic.
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vclock_p clock_p 0 pulse(0 {vdd} {tdelay} {tedge} {tedge} {0.5/fout - tedge} {1/fout})
vclock_n clock_n 0 pulse({vdd} 0 {tdelay} {tedge} {tedge} {0.5/fout - tedge} {1/fout})

.option method=trap klu chgtol=1e-16
.tran {tstep} {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
* The nodes that can lie on the two paths: the d2s and buffer to CLK_IP, and from the divider's d2s through
* the first cell's toggle to out0, the second cell's modulus latch to mod1, and the DIVCLK driver. The bench
* picks those that switch between the phase edge and each output.
wrdata output.txt v(clock_p) v(clock_n) v(phase_p) v(phase_n) v(ip) v(clk_ip) v(divin) v(divclk)
+ v(xd2s_ip.invp) v(xd2s_ip.invn) v(xobuf_ip.middle) v(xd2s_div.invp) v(xd2s_div.invn)
+ v(xdiv.x0.toggle_x) v(xdiv.x0.toggle_s1) v(xdiv.x0.toggle_s2) v(xdiv.x0.toggle_s3) v(xdiv.x0.toggle_s4) v(xdiv.x0.toggle_s5) v(xdiv.x0.toggle_y) v(xdiv.x0.toggle) v(xdiv.x0.toggle_b) v(xdiv.out0)
+ v(xdiv.x1.mod_x) v(xdiv.x1.mod_s1) v(xdiv.x1.mod_s2) v(xdiv.x1.mod_s3) v(xdiv.x1.mod_s4) v(xdiv.x1.mod_y) v(xdiv.x1.mod_b) v(xdiv.x1.mod) v(xdiv.mod1) v(xdiv.xdivclk.middle)
.endc
.end
