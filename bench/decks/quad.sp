* ring with the core's phase buffers and the I and Q output buffers, every leaf instance with the seed's offsets
.include header.spice
.include instances.spice
.include drivers.spice
.include run.spice

* SUPPLY
vdd vdd 0 {vdd}

* CONTROLS
* The band and VCTRL for 4.0 GHz come from the ring bench's own runs at the corner, untrimmed.
vtune vctrl 0 {vctrl}
vband0 band0_ideal 0 {band0 * vdd}
vband1 band1_ideal 0 {band1 * vdd}
vband2 band2_ideal 0 {band2 * vdd}
vband3 band3_ideal 0 {band3 * vdd}
vband4 band4_ideal 0 {band4 * vdd}
vband5 band5_ideal 0 {band5 * vdd}
xband0 band0_ideal band0 vdd 0 bench_driver
xband1 band1_ideal band1 vdd 0 bench_driver
xband2 band2_ideal band2 vdd 0 bench_driver
xband3 band3_ideal band3 vdd 0 bench_driver
xband4 band4_ideal band4 vdd 0 bench_driver
xband5 band5_ideal band5 vdd 0 bench_driver

* START
* Held (the nominal run and the seeds' operating points): as the ring bench, every phase at 0 V through the
* operating point with EN low, then EN rises. Warm (the seeds' runs): EN high throughout and every node from the
* nominal run's last point. The bench writes the .ic lines of either into start.spice, and for a seed's operating
* point .nodeset lines from the nominal one.
vstart start 0 pwl(0 {warm * vdd} {tenable} {warm * vdd} {tenable + 20p} {vdd})
nstart_fall1 start_bar start 0 0 nmos_lvt l=20n nfin=2
nstart_rise1 start_bar start vdd vdd pmos_lvt l=20n nfin=2
nstart_fall2 en start_bar 0 0 nmos_lvt l=20n nfin=2
nstart_rise2 en start_bar vdd vdd pmos_lvt l=20n nfin=2

* RING
xring vctrl band0 band1 band2 band3 band4 band5 en ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vdd 0 quad_ring

* PHASE BUFFERS
* The connections of mamvo_core: every phase drives one d2s as INP and one as INN.
xd2s_ip ph0p ph0n ip vdd 0 quad_d2s_ip
xd2s_in ph0n ph0p in vdd 0 quad_d2s_in
xd2s_qp ph2p ph2n qp vdd 0 quad_d2s_qp
xd2s_qn ph2n ph2p qn vdd 0 quad_d2s_qn
xd2s_div ph1p ph1n divin vdd 0 quad_d2s_div
xd2s_dummy1 ph1n ph1p dummy1 vdd 0 quad_d2s_dummy1
xd2s_dummy3 ph3p ph3n dummy3 vdd 0 quad_d2s_dummy3
xd2s_dummy3n ph3n ph3p dummy3n vdd 0 quad_d2s_dummy3n

* OUTPUTS
xobuf_ip ip clk_ip vdd 0 quad_obuf_ip
xobuf_in in clk_in vdd 0 quad_obuf_in
xobuf_qp qp clk_qp vdd 0 quad_obuf_qp
xobuf_qn qn clk_qn vdd 0 quad_obuf_qn
cload_ip clk_ip 0 15f
cload_in clk_in 0 15f
cload_qp clk_qp 0 15f
cload_qn clk_qn 0 15f
* The divider's cells are not among this bench's cells, so 15 fF stands for its input, more than the 19 fins of
* gate on FIN of its first cell. It loads only the output of phase 1's d2s.
cload_divin divin 0 15f

* WIRE LOADS
* Those of mamvo_core on the phases and the d2s outputs
cw_ph0p ph0p 0 {cwire}
cw_ph0n ph0n 0 {cwire}
cw_ph1p ph1p 0 {cwire}
cw_ph1n ph1n 0 {cwire}
cw_ph2p ph2p 0 {cwire}
cw_ph2n ph2n 0 {cwire}
cw_ph3p ph3p 0 {cwire}
cw_ph3n ph3n 0 {cwire}
cw_ip ip 0 {cwire}
cw_in in 0 {cwire}
cw_qp qp 0 {cwire}
cw_qn qn 0 {cwire}
cw_divin divin 0 {cwire}
cw_dummy1 dummy1 0 {cwire}
cw_dummy3 dummy3 0 {cwire}
cw_dummy3n dummy3n 0 {cwire}

* RUN
* The options are the ring bench's: no gmin stepping from the held phases, and trtol=1. start.spice adds noopiter
* where the operating point goes to source stepping at once.
.include start.spice
.option method=trap gminsteps=0 trtol=1
.tran {tstep} {tstop} {tsave}
.csparam operating = {operating}
.csparam warm = {warm}
.csparam talign = {talign}
.csparam half = {vdd / 2}
.control
if operating
  * The operating point alone, which is the first point saved when tsave is 0
  stop after 1
  run
  wrnodev operating.txt
else
  if warm
    run
  else
    * The held start goes on from talign to phase 0's next crossing of mid-rail, where the seeds start.
    stop when time > $&talign
    run
    delete all
    if v(ph0p)[length(time) - 1] > half
      stop when v(ph0p) < $&half
    else
      stop when v(ph0p) > $&half
    end
    resume
  end
  wrnodev last.txt
  set wr_singlescale
  set wr_vecnames
  wrdata wave.txt v(clk_ip) v(clk_in) v(clk_qp) v(clk_qn) v(ph0p) v(ph0n) v(ph2p) v(ph2n)
end
.endc
.end
