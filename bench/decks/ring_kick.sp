* ring in lock with current sources on its nodes: charge kicks for the impulse sensitivity, or seeded noise
.include header.spice
.include cells.spice
.include run.spice
.include probed.spice

* SUPPLIES
vring vdd_ring 0 {vdd}
vload vdd 0 {vdd}

* CONTROLS
* The band code and VCTRL hold still, and EN is high from the start as in lock.
vtune vctrl 0 {vctrl}
ven en 0 {vdd}
vband0 band0 0 {vdd * band0}
vband1 band1 0 {vdd * band1}
vband2 band2 0 {vdd * band2}
vband3 band3 0 {vdd * band3}
vband4 band4 0 {vdd * band4}
vband5 band5 0 {vdd * band5}

* RING
* probed.spice holds the ring xring, built from the ring's and the stage's netlists with every inner node of stage K
* brought out as sK_NODE, so that kicks and probes reach it.

* KICKS
* kicks.spice holds the run's current sources: PWL kicks, or the cross-check's seeded held noise sources.
.include kicks.spice

* PHASE LOADS
* The ring bench's loads: a d2s on every phase, an output buffer into 15 fF, the phase wire loads.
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

* START
* The phases are held through the operating point in a state with one edge on its way (stages 0 and 1 high,
* 2 and 3 low), so that the ring runs from the first step with its bias settled. EN is high, so the keepers and
* start devices sit as in lock.
.ic v(ph0p)={vdd} v(ph0n)=0 v(ph1p)={vdd} v(ph1n)=0 v(ph2p)=0 v(ph2n)={vdd} v(ph3p)=0 v(ph3n)={vdd}

* RUN
.option method=trap gminsteps=0 trtol=1
.tran {tstep} {tstop} 0 {tstep}
.control
run
set wr_singlescale
set wr_vecnames
.include probes.spice
.endc
.end
