* divider chain through its d2s, fed at the overspeed frequency with a programmed ratio sequence
.include header.spice
.include cells.spice
.include mamvo_div.spice
.include run.spice

* SUPPLY
* At -40 C Newton's operating point of the latches ends in NaN on every node, so the run starts from 0 V with uic
* and the supply ramps up. The chain then powers up in some state; the bench counts only from its anchor edge.
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* INPUT
* An ideal differential clock through two kit inverters a side gives the d2s real edges and a real source impedance.
* It swings 10 mV inside the rails: at -40 C the step collapsed at these inverters, on nodes settled at a rail,
* while their gates sat exactly on the other rail.
vclock_p clock_p 0 pulse({swing_low} {vdd - swing_low} {tdelay} {tedge} {tedge} {0.5/finput - tedge} {1/finput})
vclock_n clock_n 0 pulse({vdd - swing_low} {swing_low} {tdelay} {tedge} {tedge} {0.5/finput - tedge} {1/finput})
.param swing_low=10m
xsource_p clock_p phase_p vdd 0 bench_buffer
xsource_n clock_n phase_n vdd 0 bench_buffer
xd2s phase_p phase_n fin vdd 0 mamvo_d2s

* RATIO
* program.spice holds one PWL source for each of P0 to P3, EXT0 and EXT1, stepping at times set from DIVCLK.
* Each reaches its pin through the same two kit inverters as the clock, as the logic's output cells would drive it.
.include program.spice
xlogic0 source_p0 p0 vdd 0 bench_buffer
xlogic1 source_p1 p1 vdd 0 bench_buffer
xlogic2 source_p2 p2 vdd 0 bench_buffer
xlogic3 source_p3 p3 vdd 0 bench_buffer
xlogic4 source_ext0 ext0 vdd 0 bench_buffer
xlogic5 source_ext1 ext1 vdd 0 bench_buffer

* DIVIDER
xdiv fin p0 p1 p2 p3 ext0 ext1 divclk vdd 0 mamvo_div
cdivclk divclk 0 15f

.subckt bench_buffer in out vdd vss
nfall1 mid in vss vss nmos_lvt l=20n nfin=2
nrise1 mid in vdd vdd pmos_lvt l=20n nfin=2
nfall2 out mid vss vss nmos_lvt l=20n nfin=6
nrise2 out mid vdd vdd pmos_lvt l=20n nfin=6
.ends

* RUN
.option method=trap klu chgtol=1e-16
.tran {tstep} {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(fin) v(divclk) v(p0) v(ext0)
.endc
.end
