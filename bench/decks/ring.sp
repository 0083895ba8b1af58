* ring with one d2s and output buffer on every phase, VCTRL and the band code stepping as the run's schedule says
.include header.spice
.include temperature.spice
.include cells.spice
.include mamvo_ring.spice
.include drivers.spice
.include run.spice

* SUPPLIES
* The ring has its own supply so that its power reads apart from the loads.
vring vdd_ring 0 {vdd}
vload vdd 0 {vdd}

* CONTROLS
* schedule.spice holds the VCTRL steps (vtune onto vctrl) and the band code's bits (vband0 to vband5 onto
* band0_ideal to band5_ideal), each held for one segment of the run.
.include schedule.spice
xband0 band0_ideal band0 vdd 0 bench_driver
xband1 band1_ideal band1 vdd 0 bench_driver
xband2 band2_ideal band2 vdd 0 bench_driver
xband3 band3_ideal band3 vdd 0 bench_driver
xband4 band4_ideal band4 vdd 0 bench_driver
xband5 band5_ideal band5 vdd 0 bench_driver

* START
* Every run starts with all phases held at 0 V and EN low, the state from which the ring must start. The .ic holds
* the phases only through the operating point, so that the bias dividers start settled; uic would start them at 0 V,
* where the floor is off and the keepers latch the ring.
vstart start 0 pwl(0 0 {tenable} 0 {tenable + 20p} {vdd})
nstart_fall1 start_bar start 0 0 nmos_lvt l=20n nfin=2
nstart_rise1 start_bar start vdd vdd pmos_lvt l=20n nfin=2
nstart_fall2 en start_bar 0 0 nmos_lvt l=20n nfin=2
nstart_rise2 en start_bar vdd vdd pmos_lvt l=20n nfin=2

* RING
xring vctrl band0 band1 band2 band3 band4 band5 en ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vdd_ring 0 mamvo_ring

* PHASE LOADS
* One d2s on every phase as in the core, each driving an output buffer into 15 fF, and the wire load that
* mamvo_core puts on each phase net, so that the band search and every fit see the core's own ring.
cw_ph0p ph0p 0 {cwire}
cw_ph0n ph0n 0 {cwire}
cw_ph1p ph1p 0 {cwire}
cw_ph1n ph1n 0 {cwire}
cw_ph2p ph2p 0 {cwire}
cw_ph2n ph2n 0 {cwire}
cw_ph3p ph3p 0 {cwire}
cw_ph3n ph3n 0 {cwire}
xd2s0p ph0p ph0n d2s0p vdd 0 mamvo_d2s
xd2s0n ph0n ph0p d2s0n vdd 0 mamvo_d2s
xd2s1p ph1p ph1n d2s1p vdd 0 mamvo_d2s
xd2s1n ph1n ph1p d2s1n vdd 0 mamvo_d2s
xd2s2p ph2p ph2n d2s2p vdd 0 mamvo_d2s
xd2s2n ph2n ph2p d2s2n vdd 0 mamvo_d2s
xd2s3p ph3p ph3n d2s3p vdd 0 mamvo_d2s
xd2s3n ph3n ph3p d2s3n vdd 0 mamvo_d2s
xobuf0p d2s0p out0p vdd 0 mamvo_obuf
xobuf0n d2s0n out0n vdd 0 mamvo_obuf
xobuf1p d2s1p out1p vdd 0 mamvo_obuf
xobuf1n d2s1n out1n vdd 0 mamvo_obuf
xobuf2p d2s2p out2p vdd 0 mamvo_obuf
xobuf2n d2s2n out2n vdd 0 mamvo_obuf
xobuf3p d2s3p out3p vdd 0 mamvo_obuf
xobuf3n d2s3n out3n vdd 0 mamvo_obuf
cout0p out0p 0 15f
cout0n out0n 0 15f
cout1p out1p 0 15f
cout1n out1n 0 15f
cout2p out2p 0 15f
cout2n out2n 0 15f
cout3p out3p 0 15f
cout3n out3n 0 15f

* RUN
* The time step is a share of the fastest period that the run can reach, set by the bench.
.ic v(ph0p)=0 v(ph0n)=0 v(ph1p)=0 v(ph1n)=0 v(ph2p)=0 v(ph2n)=0 v(ph3p)=0 v(ph3n)=0
* Gmin stepping leaves the held phases in an operating point from which the first time step fails at -40 C;
* Newton and source stepping alone do not. At ff the step collapses where a bank bit turns off and its channel
* floats, unless the truncation error is held tighter (trtol=1, about as fast here as the default).
.option method=trap gminsteps=0 trtol=1
.tran {tstep} {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ph0p) v(ph0n) v(ph1p) v(ph1n) v(ph2p) v(ph2n) v(ph3p) v(ph3n) i(vring) v(en)
.endc
.end
