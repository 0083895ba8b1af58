* modulator co-simulated through d_cosim, clocked by a pulsed DIVCLK
.include header.spice
.include cells.spice
.include run.spice

* The run folder holds mash_cosim.vvp, compiled there with its Nint and X, and the deck's run.spice
* gives tstop and divclk_period. The harness writes ratio.txt in the run folder.

vdd vdd 0 {vdd}

* INVERTER PAIR
.subckt cosim_buffer in out vdd vss
Nn1 mid in vss vss nmos_lvt l=20n nfin=2
Np1 mid in vdd vdd pmos_lvt l=20n nfin=2
Nn2 out mid vss vss nmos_lvt l=20n nfin=4
Np2 out mid vdd vdd pmos_lvt l=20n nfin=4
cmid mid vss {cwire}
.ends

* DIVCLK AND RESET
* An ideal pulse through a kit inverter pair gives DIVCLK real edges; reset lifts before the third edge.
vpulse divclk_ideal 0 pulse(0 {vdd} {divclk_period/4} 20p 20p {divclk_period/2 - 20p} {divclk_period})
xclock divclk_ideal divclk vdd 0 cosim_buffer
cdivclk divclk 0 {15f*cscale}
vreset rst_n 0 pwl(0 0 {2*divclk_period} 0 {2*divclk_period + 20p} {vdd})

* MODULATOR
* Bridge delays are set here because XSPICE defaults to 1 ns. The 20 ps output delay stands for the
* flip-flops' clock to output.
abridge [divclk rst_n] [divclk_digital rst_n_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
amodulator [divclk_digital rst_n_digital] [ext1_digital ext0_digital p3_digital p2_digital p1_digital p0_digital] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["mash_cosim.vvp"] delay=20p
aoutput [ext1_digital ext0_digital p3_digital p2_digital p1_digital p0_digital]
+ [ext1_bridge ext0_bridge p3_bridge p2_bridge p1_bridge p0_bridge] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p

* OUTPUT BUFFERS
* Each code bit is buffered by a kit inverter pair and loaded as the divider's input would load it.
xext1 ext1_bridge ext1 vdd 0 cosim_buffer
xext0 ext0_bridge ext0 vdd 0 cosim_buffer
xp3 p3_bridge p3 vdd 0 cosim_buffer
xp2 p2_bridge p2 vdd 0 cosim_buffer
xp1 p1_bridge p1 vdd 0 cosim_buffer
xp0 p0_bridge p0 vdd 0 cosim_buffer
cext1 ext1 0 {15f*cscale}
cext0 ext0 0 {15f*cscale}
cp3 p3 0 {15f*cscale}
cp2 p2 0 {15f*cscale}
cp1 p1 0 {15f*cscale}
cp0 p0 0 {15f*cscale}

* The default solver warns of a singular matrix at the kit devices' operating point, which KLU does not.
* Without minbreak the step collapses to 1e-24 s at the first source breakpoint after the harness's
* outputs change, and the run aborts.
.option method=trap klu minbreak=1e-15
.tran 1p {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(divclk) v(p3) v(p2) v(p1) v(p0) v(ext1) v(ext0)
.endc
.end
