# Mamvo

Mamvo is a spread-spectrum quadrature clock generator for a DRAM interface: a type-II charge-pump fractional-N PLL that makes 4.0 GHz (3.2 to 4.8 GHz) from a 250 MHz reference, with a triangular 0.5% downspread at 31.25 kHz. It is designed at transistor level on ASAP7 low-threshold FinFETs at 0.7 V ±5% over −40 to 125 °C, as a pre-layout design on predictive models. The divider is steered by a modified MASH 1-1-1 (M = 2^20, LSB dither, third stage fed back with its quantization error delayed by one and two samples), which removes the wandering spurs that near-integer words give a standard MASH (Mai and Kennedy, *Wandering Spurs in MASH-Based Fractional-N Frequency Synthesizers*, sections 6.3.1.2 and 7.2.5).

```
            +------+  UP/DN  +--------+ icp  +------+ VCTRL +------------------+  8 phases  +--------+  CLK_I, CLK_Q
  REF ----->| PFD  |-------->| pump + |----->| RC   |------>| 4-stage diff.    |----------->| d2s +  |--------------->
  250 MHz   | +rst |         | replica|      | loop |       | ring, cap bank   |            | output |
            | delay|         | bias   |      |filter|       | BAND[5:0], EN    |            | buffers|
            +------+         +--------+      +------+       +------------------+            +--------+
               ^ FB             ^ ICP[5:0]     ^ FORCE,FSEL          | phase 1 (d2s)
               |                |              |                     v
               |   +------------+--------------+-----+       +------------------+
               +---| logic (SystemVerilog)           |<------| 2/3 TSPC chain   |
       DIVCLK  |   | modified MASH, ratio map        | P,EXT | with range ext.  |
               |   |                                 |------>| 4 to 31          |
               |   +---------------------------------+       +------------------+
               +--------------------------------------------------------- DIVCLK
```

The datasheet (`doc/datasheet.rst`) gives the block's pins, registers, operating conditions and every row's figures, with the model figures that bind nothing, and `make datasheet` remakes its table from the last `signoff run` in the checkout.

## Results

Every locked row of the specification, with the figure that `signoff run signoff/mamvo.toml` gave in the last CI run (`bash .ci/run` on a clean clone of commit 9448437, on the eight cores of the design machine, SIGNOFF OPEN). All figures come from schematics with estimated wire loads (nothing is drawn on ASAP7), except the model rows, which come from the loop model fitted to the schematic benches at each corner, and the flow rows and the logic's share of power, which come from the logic's routed layout. Rows marked *open* are in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Source, bench | State |
|---|---|---|---|---|---|---|
| range_low (ring.fmin_ghz) | ≤ 3.2 GHz | 2.47 | 2.14 | 2.92 | schematic, ring | met |
| range_high (ring.fmax_ghz) | ≥ 4.8 GHz | 6.33 | 5.24 | 7.88 | schematic, ring | met |
| band_overlap (ring.overlap_min_pct) | ≥ 20% | 84.8 | 84.7 | 83.4 | schematic, ring | met |
| bandwidth_low, bandwidth_high (model.bw_min_mhz, bw_max_mhz) | 3.75 to 6.25 MHz | 4.95, 5.36 | 5.04, 5.07 | 5.17, 5.54 | model, model | met |
| phase_margin (model.pm_min_deg) | ≥ 55° | 62.8 | 60.8 | 62.5 | model, model | met |
| random_jitter (noise.rj_ps) | ≤ 5 ps | 3.26 | 3.66 | 2.86 | schematic estimate from simulated sensitivities and device noise, noise | met |
| spur (model.spur_dbc) | ≤ −35 dBc | −28.7 | −29.2 | −27.1 | model, model (detection bound: no peak found) | open |
| ramp_loss_of_lock (model.ramp_lol_count) | 0 | 0 | 0 | 0 | model, model | met |
| ramp_span (model.ramp_span_c) | ≥ 165 °C | 165 | 165 | 165 | model, model | met |
| ramp_window (model.ramp_vctrl_margin_mv) | ≥ 0 mV | 183 | 155 | 183 | model, model | met |
| divider_counts (div.count_errors) | 0 | 0 at 9.64 GHz | 0 at 7.68 GHz | 0 at 12.04 GHz | schematic, div | met |
| quadrature (quad.spacing_3sigma_ps) | ≤ 3 ps | 2.38 | 2.23 | 2.49 | schematic, quad (30 fixed seeds) | met |
| phase_step (quad.phase_step_sigma_ps) | ≤ 1 ps | no figure | no figure | no figure | not built: the phase select and its measurement in quad | open |
| static_phase_error (pfdcp.spe_ps) | ≤ 20 ps | 3.45 | 6.56 | 1.18 | schematic, pfdcp (code 28, both window ends) | met |
| static_phase_error_mismatch (pfdcp.spe_mismatch_ps) | ≤ 20 ps | 10.0 | 9.18 | 9.25 | schematic, pfdcp (trim's code at N = 16, 10 fixed seeds) | met |
| power (power.total_mw) | ≤ 20 mW at tt | 2.45 | | | schematic core and routed logic, power (spreading on) | met |
| lock_tt_phase, lock_phase (loop.lock_phase_ps) | ≤ 20 ps | 1.95 | 5.00 | 8.34 | schematic, loop settling run | met |
| lock_tt_frequency, lock_frequency (loop.lock_freq_ppm) | ≤ 100 ppm | 37.3 | 22.7 | 47.6 | schematic, loop settling run | met |
| lock_tt_count, lock_count (core.count_errors) | 0 | 0 of 10 | 0 of 10 | no figure | schematic, core | open at ff |
| lock_tt_sign, lock_sign (core.sign_errors) | 0 | 0 of 11 | 0 of 11 | no figure | schematic, core | open at ff |
| lock_core_frequency (core.freq_ppm) | ≤ 5000 ppm | 2725 | 3309 | no figure | schematic, core | open at ff |
| model_agreement (loop.agree_pct) | ≤ 20% | 3.01 | 4.49 | 6.21 | loop settling run against the model | met |
| wander_standard, wander_modified (ffwander) | ≥ 1, 0 | 31, 0 | | | model, ffwander | met |
| logic_bench, logic_cases, logic_reset (logic) | 0, ≥ 6, 0 | 0, 8, 0 | | | RTL and model, logic | met |
| flow_routing (flow.route_violations) | 0 | 0 | | | routed logic, flow | met |
| flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | ≥ 0 ns | 0.0447, 0.0534, 1.19, 0.0211 | | | routed logic at the slow and fast library corners with a 5% derate, flow | met |

The stretch row spur_stretch (−45 dBc) is missed with the spur row. The spur figures are the least level at which a narrow peak would have shown in some window: no window of the four spur runs holds one, and the modified MASH's quantization through the loop sets a floor of about −44 dBc in a 50 kHz bin near 10 to 15 MHz. Three filter changes gained at most 2.2 dB at tt and 2.6 dB at ss and each missed a bandwidth or margin row (notes on runs, Spur row).

![Settling run at tt](doc/plots/lock_tt.png)

The plot comes from the loop bench's settling run at tt in the CI run of 9448437 (`make plots` draws it with bench/plot_lock.py).

![Phase noise at tt](doc/plots/phase_noise_tt.png)

The phase-noise plot comes from the noise bench's table at tt in the CI run of 9448437 (`make plots` draws it with bench/plot_phase_noise.py); the notes on the random jitter estimate give each source's share at every corner.

![Ring tuning at tt](doc/plots/tuning_tt.png)

The tuning plot comes from the tuning run at tt (`make tuning`: every eighth band over the control window, the three taps marked), with the covers at ss and ff from the ring bench in the CI run.

The quad bench runs the ring with the core's phase loads, the I and Q output paths and 15 fF on each output at 4.0 GHz, untrimmed: with mismatch off the spacing error is under 0.03 ps, and over 30 fixed seeds of threshold mismatch, each started warm from the nominal run with its own bias shift, the worst edge pair reads 2.38, 2.23 and 2.49 ps at tt, ss and ff (notes on quadrature spacing). Outside CI, `make wireload` runs every bench at every corner with the wire load doubled to 0.3 fF, which stands in for layout on ASAP7, and `make crossed` runs the ring, div, pfdcp and loop benches at four crossed cases of devices, temperature, supply and passives. No row changes its verdict under doubled wire loads, and every row holds in every crossed case (notes on doubled wire loads and on crossed corners). The wire-load sweep predates the pump's sizing for matching, after which only the pfdcp bench ran again at 0.3 fF: static_phase_error_mismatch reads 16.9, 15.5 and 11.6 ps at tt, ss and ff. The crossed cases all ran again at commit 9448437, and the tightest figure there is static_phase_error_mismatch at 19.2 ps with ff devices and passives 1.2.

The logic goes through the kit's stock OpenROAD flow by one Tcl script (`make flow`, part of `make all`): 6,516 cells from synthesis and 7,957 placed with taps, ties and repair buffers, 963 µm² at 44% on a 50.9 µm square, routed with no violation, and timed at the slow and fast library corners with a 5% derate, with REF at 4 ns and DIVCLK at 2.16 ns (notes on the logic's layout). The power bench runs five reference cycles of the whole core on transistors, started in lock with the modulator and spreading acting through d_cosim, and adds the logic's share from the flow's power report with activity from a gate-level run of the routed netlist: 2.45 mW at tt, of which the ring takes 1.29, the logic 0.69 and the PFD, pump, bias and filter ladder 0.20 (notes on power). Four planted faults, each a patch that signoff applies to a copy, fail phase_margin (a loop-filter capacitor ten times too large), static_phase_error (a dump switch of the pump wired to ground: 21.81 and 28.01 ps at tt and ss, and 16.48 ps at ff, which stays met), logic_bench (the band search's neighbour check tied) and flow_routing (the router stopped after one pass, 843 violations in the CI run and 1,415 since its pass 0 takes one maze iteration); the CI run's faults check caught all four, and the notes on planted faults give their figures. The layout fault's copy remakes the layout and its corner slacks only (`make flow-layout`), which is all that the flow bench reads.

The ring has a gate-capacitor bank, whose capacitance follows the drive over the kit's corners, and a starving bias referenced to a diode in each stage, so one bank covers 3.2 to 4.8 GHz at the 0.50 VDD tap at every corner with drift under 3.1% over 165 °C. Its gain at lock is 5.5 to 6.2 GHz/V against the plan's 3 GHz/V. The pump unit follows VDD/Rb within 1.3% at every corner. Its sources, replica, dump buffer and bias are sized for threshold matching: over ten fixed seeds of offsets on the PFD, pump and bias, the static phase error at the trim's code stays within 10.0 ps at every corner (static_phase_error_mismatch).

The loop bench finds the lock point at the corner (the band search at the 0.50 VDD tap, points 50 mV either side of mid window, the preset where the quadratic through the three crosses the target, checked by one run of the ring) and the pump's unit, and runs the settling run with trap and `trtol` 2 at every corner: PFD, bias, pump and filter on transistors, ring and divider behavioural from the ring's curve at the corner, the ratios from the modulator RTL at N = 15.875, 220 reference cycles with the reference one VCO period late, figures from the last 50. It then starts the loop model from the same preset frequency, step and counts and prints the largest gap of the first 100 cycles as a share of the step. The core bench measures the band and pump again and runs ten reference cycles of the whole core on transistors with the controller co-simulated on DIVCLK through d_cosim, giving the count and sign rows and the core's mean frequency. The front end's nodes come from its own start at the corner and are held there in the first run, which takes the rest of the core's operating point at 125 °C, where source stepping reaches it, and seeds the main run at the corner's temperature. At ff the main run's step collapsed near the reference's first edges in the CI runs of a627aa7 and 9448437 (at 0.37 and 0.23 ns) and ran on to the bench's 40-minute limit in that of 3ab21dc; the settings that carry it through (chgtol of 1 fC or less) cost 35 to 67 CPU seconds a simulated ns, past the bench's limit and the run's CPU budget, so the core rows have no figure there (design failures, Loop). The core's main run cost 24 to 26 CPU seconds a simulated ns at tt and ss in the two-core CI run of a627aa7 and about 10 in the eight-core run of 9448437, so the whole 220 cycles on transistors (make target `loop-full-tt`) would take about five hours; see the notes on runs.

The model bench fits the ring (per band, with its temperature coefficient) and the pump from its own runs at the corner, then runs the loop model with the Verilated `mamvo_ctrl` at every REF and DIVCLK edge: cold starts through the band search and trim at 3.2 to 4.8 GHz, the spur runs and the temperature ramps. `make bench-model` ran 1.04 to 1.19 million reference cycles a second on one core of the design machine while other runs shared it (notes on runs, Speed of the model), against the plan's aim of 5 million; the logic's evaluation and the model's own stepping take 400 to 500 ns a cycle each, and the ramps cannot batch the logic's calls because the lock detector needs REF and DIVCLK edges interleaved.

The CI run of 9448437 took 27 min 39 s of wall time and printed 117.8 CPU minutes on the eight cores of the design machine, with no other job on it; its core bench at ff stopped at its collapse after 2.4 CPU minutes, and the pfdcp bench, now with its ten seeds of mismatch and the ring runs for the trim's code, took 2.8, 2.2 and 3.6 CPU minutes at tt, ss and ff against the plan's 1. The CI run of a627aa7 took 136 min 56 s of wall time and 263.4 CPU minutes on two cores (`taskset -c 0,1`; `.ci/run` prints both at its end), with no other job on the machine. That is past the plan's 105 minutes of wall time and its bound of 200 CPU minutes, and past the 120 minutes that CI allows. The CI run of 3ab21dc on two cores took 133 min 8 s and printed 193.0 CPU minutes, which leave out the core bench at ff, killed at the bench's 40-minute limit, while its core bench at ss stopped at its operating point (design failures, Loop); its benches took 125.0 CPU minutes besides that one, of which the loop bench 34.8 over the three corners, the core 18.8 at tt, quad 16.8 and power 10.3, the flow 27.9 in the build, and the faults' reruns 16.1 in their benches. Since a627aa7 the router takes its own pass schedule, the model's spur floors and logic calls cost less, quad's seeds start from the nominal point and run shorter, the noise bench's output run stops after its edge, and the pump bench's step is longer between edges. The machine's speed moves from run to run by up to a third for the same decks. The notes on runs give each bench's CPU at each corner, and `signoff/pending` lists the budget as open (cpu-benches, cpu-run).

## Use

The project needs the sign-off command `signoff` (installed on the design machines, not part of this repository), ngspice 45 with the OSDI BSIM-CMG model, xschem, Icarus Verilog, Verilator and the ASAP7 kit under `$PDK_ROOT`. Only the last line of `signoff run`, `SIGNOFF PASS`, is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the lock of the whole loop at the typical corner, the settling run and then the ten cycles of the core on transistors:

    make all && signoff sim signoff/mamvo.toml loop --corner tt
    signoff sim signoff/mamvo.toml core --corner tt

Run the tests:

    make test

Lint the control logic and build its Verilated library for the model (`build/model/libmamvo_ctrl.so`, also part of `make all`):

    make lint model-lib

Measure the loop model's speed (reference cycles a second over one 33 ms temperature ramp through the Verilated logic):

    make bench-model

`bash .ci/run` installs what the project uses, builds, runs the tests and signs off every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (xschem), netlisted by make into build/spice |
| spice/ | hand-written SPICE above the leaves: ring, divider chain, core; the control window |
| rtl/ | synthesisable SystemVerilog: the control logic mamvo_ctrl, with the modified MASH, ratio map, spread, sequencer, calibration and lock detector |
| bench/ | the bench script (one mode a bench of signoff/mamvo.toml), its ngspice decks and the co-simulation harnesses |
| model/ | the Python model: the reference-rate loop with numba and its ring and pump fits, modulators, spectrogram and spur measure, feedforward wandering-spur model; the C interface of the Verilated logic |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| flow/ | the logic's flow: the Tcl script that drives the stock OpenROAD flow, its config, SDC and hooks, the activity bench and the power and slack steps |
| tests/ | pytest tests of the measurement code, RTL bench; tests/cases holds inputs that the project wrote; tests/faults holds the planted faults |
| doc/ | design notes, design review, failures |
