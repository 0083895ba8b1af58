* loop settling run: PFD, bias, pump and filter on transistors; ring and divider behavioural, fitted at this corner
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice
.include vco_fit.spice

* REFERENCE
vref ref_ideal 0 pulse(0 {vdd} {ref_delay} 20p 20p {0.5/fref - 20p} {1/fref})
xref ref_ideal ref vdd 0 bench_driver

.include loop_front.spice
vsupply vdd 0 {vdd}

* STATIC CODES
* The codes never switch, so ideal sources at the logic levels stand in for the bench drivers of the front end's
* start, which would be a tenth of the devices here. The start keeps its drivers: at ff and -40 C its operating
* point fails without them.
vicp0 icp0 0 {icp0*vdd}
vicp1 icp1 0 {icp1*vdd}
vicp2 icp2 0 {icp2*vdd}
vicp3 icp3 0 {icp3*vdd}
vicp4 icp4 0 {icp4*vdd}
vicp5 icp5 0 {icp5*vdd}
vcpen cpen 0 {cpen*vdd}
ven en 0 {vdd}
vlow low 0 0

* BEHAVIOURAL RING AND DIVIDER
* vco_fit.spice holds ring_hz(v), the ring's tuning curve measured at this corner. An oscillator at the ring's
* frequency over the ratio gives the divider's output directly: its phase advances one cycle for every ratio
* cycles of the ring, so each edge falls where a divider's would, with no ring edges to simulate.
* sequence.txt replays the modulator's ratios from its RTL, one state for each edge after reset.
vzero zero 0 0
vreset reset 0 pwl(0 {vdd} {reset_time} {vdd} {reset_time + 10p} 0)
ainput [zero reset ref_ideal] [zero_digital reset_digital ref_digital] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
asequence [zero_digital] divided_digital reset_digital [ratio4 ratio3 ratio2 ratio1 ratio0] sequence
.model sequence d_state(clk_delay=1p reset_delay=1p state_file="sequence.txt" reset_state=0)
aratio [ratio4 ratio3 ratio2 ratio1 ratio0] [ratio4_a ratio3_a ratio2_a ratio1_a ratio0_a] ratio_bridge
.model ratio_bridge dac_bridge out_low=0 out_high=1 t_rise=1p t_fall=1p
bdivided divided 0 v = ring_hz(v(vctrl)) / 1e9 / max(4, 16*v(ratio4_a) + 8*v(ratio3_a) + 4*v(ratio2_a) + 2*v(ratio1_a) + v(ratio0_a))
adivider divided divided_digital divider
.model divider d_osc(cntl_array=[-1 0.1 1] freq_array=[1e8 1e8 1e9] duty_cycle=0.05 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)

* FEEDBACK EDGES
* FB rises with the oscillator and falls with REF, so that the two falling edges, which the PFD ignores, share
* their fine time steps. The oscillator's short pulse sets FB and has ended before REF falls while the loop is
* within 1.8 ns of lock.
aref_fall ref_digital ref_fall inverter
.model inverter d_inverter(rise_delay=1p fall_delay=1p)
afeedback zero_digital ref_fall divided_digital null fb_digital null feedback
.model feedback d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
afb [fb_digital] [fb_bridge] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} t_rise=20p t_fall=20p

* OPERATING POINT
* initial.spice holds the front end's state at rest after its start run, with the filter preset, as initial
* conditions on every node; they hold the PFD reset, where the operating point alone would leave it half way.
.include initial.spice
* The kit's FinFET charges lie far below the default chgtol of 10 fC, and with it the step collapses once it
* grows past a few ps. 0.1 fC keeps the step control stable. minbreak lets breakpoints of the bridges and the
* behavioural ring lie close together. The pump's devices have internal nodes that ngspice finds singular now
* and then; rshunt ties every node to ground through 1 TOhm (0.4 pA at VCTRL).
* Trap gives the same edges as gear in about a quarter fewer steps, at -40 C too.
.option method=trap klu minbreak=1e-15 chgtol=1e-16 itl1=2000 rshunt=1e12
.csparam half_vdd={vdd/2}
.csparam reset_end={reset_time + 10p}
.csparam settle_time={settle_time}
.csparam align_only={align_only}
.tran 5p {tstop} 0 {max_step}
.control
* XSPICE cuts trtol to 1 in any deck with A devices, and xtrtol sets it. 2 saves a sixth of the Newton
* iterations and ran whole at tt, ss and ff, with FB edges within 0.7 ps of 1; 3 and 7 moved them further and
* collapsed the step at a feedback edge a few hundred ns in. An analog divider, which would keep the default of
* 7, collapsed the step at its feedback edges, which set no breakpoints.
set xtrtol=2

* ALIGNMENT
* Both runs stop at the first rising FB edge after reset and print its time. The first run ends there; the
* second has its reference start one VCO period after that edge and runs the given time from it.
stop when time > $&reset_end
run
delete all
stop when v(fb) < $&half_vdd
resume
delete all
stop when v(fb) > $&half_vdd
resume
delete all
let last = length(time) - 1
let aligned = time[last] - (v(fb)[last] - half_vdd) * (time[last] - time[last - 1]) / (v(fb)[last] - v(fb)[last - 1])
let settle_end = aligned + settle_time
print aligned settle_end
if align_only = 0
  stop when time > $&settle_end
  resume
end

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(fb) v(vctrl) v(xlf.vc1) v(up) v(dn)
.endc
.end
