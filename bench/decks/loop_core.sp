* loop on transistors: the whole core with the modulator co-simulated on DIVCLK
.include header.spice
.include temperature.spice
.include cells.spice
.include drivers.spice
.include mamvo_ring.spice
.include mamvo_div.spice
.include mamvo_core.spice
.include run.spice

vsupply vdd 0 {vdd}

* REFERENCE
* The run sets ref_start once it has seen the DIVCLK edge that the reference is aligned to; until then it lies
* a second away. The time step stays under max_step, which resolves the 20 ps edges.
vref_start ref_start 0 1
bref ref_ideal 0 v = {vdd} * (time > v(ref_start)) * min(1, max(0, min(time - v(ref_start) - floor((time - v(ref_start)) * {fref}) / {fref},
+ {0.5/fref + 20p} - (time - v(ref_start) - floor((time - v(ref_start)) * {fref}) / {fref})) / 20p))
xref ref_ideal ref vdd 0 bench_driver

* STATIC CODES
vband0 band0_ideal 0 {band0*vdd}
vband1 band1_ideal 0 {band1*vdd}
vband2 band2_ideal 0 {band2*vdd}
vband3 band3_ideal 0 {band3*vdd}
vband4 band4_ideal 0 {band4*vdd}
vband5 band5_ideal 0 {band5*vdd}
vicp0 icp0_ideal 0 {icp0*vdd}
vicp1 icp1_ideal 0 {icp1*vdd}
vicp2 icp2_ideal 0 {icp2*vdd}
vicp3 icp3_ideal 0 {icp3*vdd}
vicp4 icp4_ideal 0 {icp4*vdd}
vicp5 icp5_ideal 0 {icp5*vdd}
* The pump is enabled at the DIVCLK edge that the reference is aligned to. The first DIVCLK edge comes with no
* reference edge and leaves DN high until then, so an earlier enable would sink that whole time.
vcpen_start cpen_start 0 1
bcpen cpen_ideal 0 v = {vdd} * (time > v(cpen_start)) * min(1, max(0, (time - v(cpen_start)) / 10p))
vlow low_ideal 0 0
xband0 band0_ideal band0 vdd 0 bench_driver
xband1 band1_ideal band1 vdd 0 bench_driver
xband2 band2_ideal band2 vdd 0 bench_driver
xband3 band3_ideal band3 vdd 0 bench_driver
xband4 band4_ideal band4 vdd 0 bench_driver
xband5 band5_ideal band5 vdd 0 bench_driver
xicp0 icp0_ideal icp0 vdd 0 bench_driver
xicp1 icp1_ideal icp1 vdd 0 bench_driver
xicp2 icp2_ideal icp2 vdd 0 bench_driver
xicp3 icp3_ideal icp3 vdd 0 bench_driver
xicp4 icp4_ideal icp4 vdd 0 bench_driver
xicp5 icp5_ideal icp5 vdd 0 bench_driver
xcpen cpen_ideal cpen vdd 0 bench_driver
xlow low_ideal low vdd 0 bench_driver

* START
* The operating point is taken with EN high, since the pump's amplifiers have none with the bias off. A 40 ps low
* pulse on EN then forces the ring's stage 0 apart, and the ring starts from there.
ven en_ideal 0 pwl(0 {vdd} 20p {vdd} 30p 0 70p 0 80p {vdd})
xen en_ideal en vdd 0 bench_driver

* CORE
* The core's supply is metered apart from the bench drivers, which share vsupply.
vcore vdd vdd_core 0
xcore ref clk_ip clk_in clk_qp clk_qn divclk p0 p1 p2 p3 ext0 ext1
+ band0 band1 band2 band3 band4 band5 icp0 icp1 icp2 icp3 icp4 icp5 cpen low low low en vdd_core 0 mamvo_core
cclk_ip clk_ip 0 {15f*cscale}
cclk_in clk_in 0 {15f*cscale}
cclk_qp clk_qp 0 {15f*cscale}
cclk_qn clk_qn 0 {15f*cscale}
cdivclk divclk 0 {15f*cscale}

* MODULATOR
vreset rst_n 0 pwl(0 0 {reset_time} 0 {reset_time + 10p} {vdd})
ainput [divclk rst_n] [divclk_digital rst_n_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
amodulator [divclk_digital rst_n_digital] [ext1_digital ext0_digital p3_digital p2_digital p1_digital p0_digital] modulator
.model modulator d_cosim simulation="ivlng" sim_args=["mash_cosim.vvp"] delay=20p
aoutput [ext1_digital ext0_digital p3_digital p2_digital p1_digital p0_digital]
+ [ext1_bridge ext0_bridge p3_bridge p2_bridge p1_bridge p0_bridge] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=10p t_fall=10p
xext1 ext1_bridge ext1 vdd 0 bench_driver
xext0 ext0_bridge ext0 vdd 0 bench_driver
xp3 p3_bridge p3 vdd 0 bench_driver
xp2 p2_bridge p2 vdd 0 bench_driver
xp1 p1_bridge p1 vdd 0 bench_driver
xp0 p0_bridge p0 vdd 0 bench_driver

* OPERATING POINT
* Newton alone finds no operating point of the whole core, and ngspice's transient fallback drops the .ic on the
* filter. So a first run at 125 C takes the solution that source stepping reaches there, and initial.spice gives
* it back to the main run as initial conditions on every node, with the front end's nodes from its own start at
* the preset and the corner's temperature.
.ic v(xcore.vctrl)={vpreset} v(xcore.xlf.vc1)={vpreset}
.include initial.spice
* minbreak as in the settling run, for the bridges' breakpoints, and itl1 as in the front end's run.
* method.spice sets gear below 0 C, where trap collapses the step at the PFD's input edges, and trap elsewhere,
* which takes fewer steps. With the core's supply meters, KLU's default pivot threshold let the first run's
* first time step end in NaN on every node; pivrel=1e-2 makes it pick larger pivots.
.include method.spice
.option klu minbreak=1e-15 itl1=2000 pivrel=1e-2
.csparam half_vdd={vdd/2}
.csparam reset_end={reset_time + 10p}
.csparam vco_period={vco_period}
.csparam core_time={core_time}
.csparam core_edges={core_edges}
.csparam meters={meters}
.csparam op_only={op_only}
* Only what the benches read is kept: every node at every step held 390 MB in the power bench's main run
* against 32 MB, and storing it took 1.5 to 2% of the main run's CPU.
.save v(ref) v(divclk) v(xcore.divin) v(xcore.vctrl) v(xcore.xlf.vc1)
.save i(vcore) i(v.xcore.vring) i(v.xcore.vd2s) i(v.xcore.vobuf) i(v.xcore.vdiv) i(v.xcore.vfront)
.tran 0.5p {tstop} 0 {max_step}
.control
if op_only = 1
  run
  quit
end

* ALIGNMENT
* The divider's first count starts from its power-up state, so the run stops at the second rising DIVCLK edge
* after reset, starts the reference one VCO period after it with the pump enabled, and runs the given time
* from that edge, or with core_edges set, until that many more rising DIVCLK edges.
stop when time > $&reset_end
run
delete all
stop when v(divclk) < $&half_vdd
resume
delete all
stop when v(divclk) > $&half_vdd
resume
delete all
stop when v(divclk) < $&half_vdd
resume
delete all
stop when v(divclk) > $&half_vdd
resume
delete all
let last = length(time) - 1
let aligned = time[last] - (v(divclk)[last] - half_vdd) * (time[last] - time[last - 1]) / (v(divclk)[last] - v(divclk)[last - 1])
let ref_begin = aligned + vco_period
let cpen_begin = time[last]
let core_end = aligned + core_time
print aligned core_end
alter vref_start dc = $&ref_begin
alter vcpen_start dc = $&cpen_begin
if core_edges > 0
  let counted = 0
  while counted < core_edges
    stop when v(divclk) < $&half_vdd
    resume
    delete all
    stop when v(divclk) > $&half_vdd
    resume
    delete all
    let counted = counted + 1
  end
else
  stop when time > $&core_end
  resume
end

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(divclk) v(xcore.divin) v(xcore.vctrl) v(xcore.xlf.vc1)
if meters = 1
  wrdata supply.txt v(divclk) i(vcore) i(v.xcore.vring) i(v.xcore.vd2s) i(v.xcore.vobuf) i(v.xcore.vdiv) i(v.xcore.vfront)
end
.endc
.end
