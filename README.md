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

## Results

Every locked row of the specification, with the figure that `signoff run signoff/mamvo.toml` gave in CI (run `bash .ci/run` on a clean clone, SIGNOFF OPEN). All figures come from schematics with estimated wire loads (nothing is drawn on ASAP7), except the feedforward rows, which come from the model. Rows marked *open* are in `signoff/pending` with their reasons; *not built* means the bench or part that measures it does not exist yet.

| Row | Limit | tt | ss | ff | Source, run | State |
|---|---|---|---|---|---|---|
| range_low (ring.fmin_ghz) | ≤ 3.2 GHz | 1.86 | no figure | 3.50 | schematic, ring mode | open |
| range_high (ring.fmax_ghz) | ≥ 4.8 GHz | 7.15 | no figure | 9.82 | schematic, ring mode | open |
| band_overlap (ring.overlap_min_pct) | ≥ 20% | 90.3 | no figure | 91.1 | schematic, ring mode | open |
| bandwidth_low, bandwidth_high, phase_margin | 3.75 to 6.25 MHz, ≥ 55° | 5.25, 5.42 MHz, 62.7° | 4.61, 5.60 MHz, 59.2° | no figure | model, model mode (`signoff sim` at each corner, not CI) | open |
| random_jitter (noise.rj_ps) | ≤ 5 ps | | | | noise mode | not built |
| spur, spur_stretch (model.spur_dbc) | ≤ −35 dBc (stretch −45) | −28.9 (no peak; quantization floor plus threshold) | −28.1 (the same) | no figure | model, model mode (`signoff sim`, not CI) | open |
| ramp_loss_of_lock, ramp_span, ramp_window | 0, ≥ 165 °C, ≥ 0 mV | 0, 165 °C, 134.2 mV | no figure (4.8 GHz out of reach at −40 °C) | no figure | model, model mode (`signoff sim`, not CI) | open |
| divider_counts (div.count_errors) | 0 | 0 at 8.57 GHz | 0 at 6.26 GHz | 0 at 11.76 GHz | schematic, div mode (signoff sim at each corner) | met |
| quadrature (quad.spacing_3sigma_ps) | ≤ 3 ps | | | | quad mode | not built |
| static_phase_error (pfdcp.spe_ps) | ≤ 20 ps | 1.46 | 3.14 | no figure | schematic, pfdcp mode | open |
| power (power.total_mw) | ≤ 20 mW at tt | | | | power mode | not built |
| lock_tt_phase (loop.lock_phase_ps) | ≤ 20 ps | 6.01 | | | schematic, loop bench settling run | met |
| lock_tt_frequency (loop.lock_freq_ppm) | ≤ 100 ppm | 44.1 | | | schematic, loop bench settling run | met |
| lock_tt_count (core.count_errors) | 0 | 0 of 10 | | | schematic, core bench | met |
| lock_tt_sign (core.sign_errors) | 0 | 0 of 11 | | | schematic, core bench | met |
| lock_phase, lock_frequency (loop) | as above, every corner | as above | 9.42 ps, 23.3 ppm | 6.96 ps, 54.5 ppm | schematic, loop bench | met |
| lock_count, lock_sign (core) | 0, every corner | as above | 0 of 10, 0 of 11 | no figure: no operating point of the whole core | schematic, core bench | open |
| lock_core_frequency (core.freq_ppm) | ≤ 5000 ppm | 6861 | 9434 | no figure | schematic, core bench | open |
| model_agreement (loop.agree_pct) | ≤ 20% | 3.72 | 2.49 | 7.79 | loop bench settling run (schematic) against the model | met |
| wander_standard (ffwander.standard_tracks) | ≥ 1 | 31 | | | model, ffwander mode | met |
| wander_modified (ffwander.modified_tracks) | 0 | 0 | | | model, ffwander mode | met |
| logic_bench, logic_cases, logic_reset | 0, ≥ 6, 0 | 3, 8, 0 | | | model with stated rings, logic mode | open: loss of lock flagged after the first slip |
| flow_routing, flow slacks | 0, ≥ 0 ns | | | | flow mode | not built |

![Settling run at tt](doc/plots/lock_tt.png)

The lock rows above come from `signoff sim` runs of the loop and core benches on this branch, one corner at a time, not from CI; the rows of the other benches are CI's. The plot comes from the loop bench's settling run at tt (`make plots` draws it with bench/plot_lock.py from build/signoff/mamvo/spec/loop/tt/settle).

The loop bench measures the lock band and the pump at the corner and runs the settling run. That run has the PFD, bias, pump and filter on transistors, with the ring and divider behavioural: the ring's tuning curve measured at the corner drives an oscillator at the ring's frequency over the ratio, and the ratios are the modulator RTL's own sequence at N = 15.875 (Nint = 15, X = 917,505), with the divider's one count of latency. The ring's gain at lock is 5.8 GHz/V at tt, against the plan's 3 GHz/V, so the pump code comes out at 14 (about 14 µA). The front end starts from its own operating point at the preset, where one REF and one FB edge together reset the PFD. The run stops at the first FB edge, and a second run starts the reference one VCO period after it and goes on for 220 reference cycles; the figures come from the last 50. The phase figure leaves out the offset that the modulator's counts put on each divider edge, and the raw mean at the PFD is printed beside it. The run leaves settle.json beside its waves: the preset, curve, pump code, filter, counts and the phase error of every cycle, for the model's comparison.

The core bench measures the lock band and pump again and runs ten reference cycles with every block of `mamvo_core` on transistors and the modulator co-simulated on DIVCLK through d_cosim. One run finds the second DIVCLK edge, starts the reference one VCO period after it with the pump enabled, and runs the ten cycles from there. It gives the count and sign rows and the core's mean frequency over the ten cycles. That frequency misses at tt and ss: at tt the core's ring runs 0.41% slow at the preset (0.87% at ss), because the ring bench leaves out the wire loads that `mamvo_core` puts on the eight phases, and the phase step of one VCO period moves the ten-cycle mean by another 0.34% (the settling run's own ten cycles read −3,376 ppm). The core run cost 14.1 CPU seconds per simulated ns at tt, so the whole 220 cycles on transistors (make target `loop-full-tt`) would take about 3.5 hours; see the notes on long runs.

| Bench | tt | ss | ff | CPU budget a corner |
|---|---|---|---|---|
| loop (CPU minutes) | 11.4 | 11.3 | 12.9 | 6 |
| core (CPU minutes) | 13.6 | 13.4 | 2.3 before its operating point failed | 12 |

CI took 36 to 38 minutes on 8 cores, past the 30 minutes it aims at, mostly in the loop bench.

## Use

The project needs the sign-off command `signoff` (installed on the design machines, not part of this repository), ngspice 45 with the OSDI BSIM-CMG model, xschem, Icarus Verilog, Verilator and the ASAP7 kit under `$PDK_ROOT`. Only the last line of `signoff run`, `SIGNOFF PASS`, is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the lock of the whole loop at the typical corner:

    make all && signoff sim signoff/mamvo.toml loop --corner tt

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
| tests/ | pytest tests of the measurement code, RTL bench; tests/cases holds inputs that the project wrote |
| doc/ | design notes, design review, failures |
