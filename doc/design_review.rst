Design review
=============

The plan was reviewed before design work by working concrete cases through it by arithmetic. The table keeps each
finding, the fix that went into the plan and the test or run that covers it now. Where that test's row is not
met, the row stands in ``signoff/pending`` with its best figure.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The frequency cover moves with the kit's speed ratios and, at ff, with the capacitor spread. A 2.6 to 6.0 GHz
       cover at tt misses 3.2 GHz at ff and has no margin for 4.8 GHz at ss.
     - high
     - Cover 2.2 to 6.6 GHz at tt with a 6-bit bank, steps of at most 3.5%.
     - ring mode (``ring.fmin_ghz``, ``ring.fmax_ghz``) at every corner. Outside CI, ``make crossed`` runs the ring,
       div, pfdcp and loop benches at ss devices at −40 °C, ff devices at 125 °C and 0.665 V, and both device
       corners with the passives of the other; the notes on crossed corners give each figure against its row.
   * - R2
     - With the band frozen, a search that ends a step from mid plus 10% drift leaves the control window between
       35 and 107 °C.
     - high
     - Search ends with a count on the neighbouring band; span at least 30% of f; drift at most 8%.
     - ``mamvo_bandcal`` ends with the neighbour count; logic bench case 2 checks it on both sides of a boundary.
       ring mode prints each lock band's drift. Row ``ramp_window`` (model mode): the model ramps at 3.2, 4.0
       and 4.8 GHz from both ends of the range with the band frozen and prints the least VCTRL margin.
   * - R3
     - A 64-cycle lock window misses a 1.1% frequency error, so loss of lock is never flagged.
     - high
     - Running count of REF minus DIVCLK edges with loss of lock at ±2. Built with DIVCLK's count taken on REF's
       falling edge and loss of lock at ±1, so that the flag rises before the first cycle slip.
     - ``mamvo_lockdet`` holds the running count. Logic bench case 6 (held 1% fast, 0.2% and 0.1% slow) and the
       cold starts' 10^6 locked cycles with spreading on.
   * - R4
     - Calibration that cannot succeed hangs the sequencer.
     - medium
     - Error state with a status code on four conditions.
     - ``mamvo_seq`` error codes 1 to 4. Logic bench cases 3 (target outside the cover), 4 (DIVCLK stopped) and
       5 (ICP saturation), each with its status code in bounded cycles; the error state's outputs are checked for
       unknown bits in Icarus.
   * - R5
     - Pump current sized by the approximate loop gain puts bandwidth and phase margin out at the passive corners.
     - medium
     - Exact loop gain; R1 = 6.4 kΩ, C1 = 28 pF, C2 = 1.2 pF, Icp0 = 28 µA at 3 GHz/V; trim taps at 0.41 and 0.59 VDD.
     - The loop mode sets ICP from Icp0·N·K0/(16·Kvco) with the measured gain. The model mode prints bandwidth and
       phase margin with the trimmed code forced one step low and one step high through OVERRIDE
       (``model.bw_icp_low_*``, ``model.bw_icp_high_*``), and a model test checks the linear loop against
       5.07 MHz and 63.2°.
   * - R6
     - A 125-cycle lock run at ss misreads a healthy loop.
     - high
     - At least 200 reference cycles, figures from the last 50, VCTRL preset within 2 mV by open-loop runs.
     - loop mode: 220 cycles, figures from the last 50, preset by secant steps on the ring until the frequency
       left is worth under 2 mV. The settling run at ss with the preset off by ±5 and ±10 mV is the make target
       ``loop-preset-ss`` (result in the notes on long runs).
   * - R7
     - 200 transistor cycles take 32 to 50 minutes a corner, past the run limit.
     - medium
     - Two-run form: a behavioural settling run of 200 cycles and ten transistor cycles started in lock.
     - core mode prints the CPU seconds per simulated ns of the transistor core (21.1 at tt in the CI run of 28fac98,
       so 220 cycles would take about 5.2 hours); CI uses the two-run form, and the whole transistor run is the
       make target ``loop-full-tt``.
   * - R8
     - Phase 0 also drove the divider's d2s, so stage 0 carried 15% more load and the I to Q spacing was off by
       2.3 ps before mismatch.
     - high
     - Equal loads on all eight phases, with dummy d2s; spacing measured at the outputs.
     - ``mamvo_core`` gives every phase exactly one d2s as INP and one as INN; the ring bench loads every phase the
       same way. The quad mode runs the ring with the core's d2s, the I and Q output buffers and 15 fF on each
       output: with mismatch off it prints ``quad.spacing_nominal_ps`` (under 0.5 ps), then 30 fixed seeds at
       every corner give ``quad.spacing_3sigma_ps``.
   * - R9
     - During calibration the ring runs faster than the divider's first cell is rated.
     - high
     - The first cell and its d2s count at 1.2 times the ring's highest frequency at the same corner.
     - row ``divider_counts`` (div mode) at every corner.
   * - R10
     - The modified MASH can reach −5 and +6, so the ratio spans 7 to 25.
     - medium
     - Divider covers 4 to 31 with two levels of range extension.
     - RTL bench of the modulator (``make test-rtl``, ``make test-rtl-long``); row ``divider_counts`` at 4, 7, 8,
       16, 25 and 31.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - With ratios 8 to 15 the bypassed fourth cell is still clocked, so 16, 15, 16 counts 16, 15, 8.
     - high
     - Hold each bypassed cell in the state that starts a count.
     - div mode: sequences 16-15-16 and 8-7-8 counted into ``div.count_errors``.
   * - S2
     - The pseudo-differential ring can latch with both outputs of each stage equal, and nothing starts it.
     - high
     - Start input EN forces stage 0's outputs apart while low.
     - ring mode: one start from equal outputs, which fails the bench if no oscillation follows.
   * - S3
     - P and EXT may reach a cell after it has read them, so a count mixes two ratios.
     - high
     - A register in the divider loads P and EXT on DIVCLK. They may change from one DIVCLK rising edge until
       40 ps before the next, and the count that starts at that next edge uses them, one count of latency.
     - div mode: ratio changes at the earliest and latest times of that window. The logic's flow times P and
       EXT against DIVCLK at 2.16 ns with a latest arrival that leaves 1.8 ns and an earliest at the edge itself
       (rows ``flow_setup_*`` and ``flow_hold_*``); on the routed block of commit e503c85 they settle 270 ps
       after DIVCLK at the slow corner and change no sooner than 112 ps at the fast one (notes on the logic's
       layout).
   * - S4
     - The range rows pass at the ends of the window where calibration, which forces mid VCTRL, ends in error.
     - medium
     - The cover is taken at the 0.50 VDD tap and the overlap over each band's 0.41 to 0.59 VDD extent (T1).
     - ring mode at every corner (``ring.fmin_ghz``, ``ring.fmax_ghz``, ``ring.overlap_min_pct``).
   * - S5
     - The bandwidth trim counts before the forced VCTRL has settled through the ladder and R1.
     - medium
     - The ladder's largest source resistance is 1.5 kΩ·rscale, and FORCE ties C1's node straight to the tap as
       well as VCTRL; the sequencer must still wait after each FSEL change.
     - Every count waits 160 REF cycles (10.6 time constants at rscale and cscale 1.2) before its window opens.
       The loop model settles the forced VCTRL and C1 through 1.5 kΩ·rscale, and every logic bench case that
       calibrates runs through that settling.

Findings of the review of the first loop
----------------------------------------

The first loop was reviewed with its measured figures. The first six rows are failures of the first cut that
its own runs showed; T1 to T7 were found by arithmetic on the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - At −40 °C Newton's operating point ended in NaN in every deck with latches, at any process, so pfdcp, div
       and loop had no figure at ff.
     - high
     - div ramps its supply from 0 V with ``uic``; pfdcp starts with ``uic`` from the bias nodes of its own DC
       sweep; the loop's front end reaches its point with more Newton iterations (``itl1``) and hands it on as
       ``.ic``; the core's first run takes its operating point at 125 °C, where source stepping reaches it, and
       seeds the main run at the corner's temperature with it.
     - Every bench at ff in CI, and ``tests/test_corner_starts.py``, which starts the divider, the pump and the
       loop's front end at every corner and fails when one cannot start.
   * - L2
     - The ring missed the cover at ff (slowest band 3.50 GHz at the window's low end) and drifted 13.2% over
       165 °C there.
     - high
     - Gate-capacitor bank, whose capacitance follows the drive over the corners, and a starving bias referenced
       to a diode of the same type in each stage.
     - ring mode at every corner: cover, overlap, steps, span, ``ring.drift_pct``.
   * - L3
     - At ss the ring bench gave no figure: its 1.2 ns window held three periods of the slowest band.
     - medium
     - Windows and settling counted in periods of the slowest band in each run, bounded from the start run.
     - ring mode at ss.
   * - L4
     - The divider dropped one count at 6.26 GHz at ss.
     - high
     - The register that loads P and EXT had under 4 ps of setup at ss; its clock and DIVCLK's buffer were
       balanced and its master latch made faster.
     - row ``divider_counts`` at every corner.
   * - L5
     - CI took 153 CPU minutes with half the benches unbuilt; a 2-core machine would need 77 minutes for that
       alone.
     - high
     - Ten transistor cycles in a bench of their own (core), run once; windows in periods; pump bits in one DC
       run; ring segments in one transient; model fits from a few multi-segment runs.
     - ``.ci/run`` prints its CPU minutes; the notes on runs keep the CPU of each bench and corner.
   * - L6
     - The core's ring ran 0.41% slow at tt against its bench, because the core put wire loads on the eight
       phases that the ring bench left out.
     - medium
     - The ring bench's deck carries the same phase wire loads, so the band search and every fit see the core's
       ring.
     - row ``lock_core_frequency`` (core mode).
   * - T1
     - A cover taken at the 0.41 and 0.59 taps lets 3.2 GHz lock at the 0.41 tap, with less room to the window's
       end than the ramp needs.
     - high
     - Cover at the 0.50 tap, overlap over the 0.41 to 0.59 extents.
     - ring mode at every corner; the model's ramp rows at 3.2 and 4.8 GHz.
   * - T2
     - The trim sees only the ring's gain; a pump unit of 1.15 µA at ss against the 0.79 µA of VDD/Rb puts
       bandwidth past 6.25 MHz.
     - high
     - An off bit's sources are parked at the dump node with their gates off, so their leakage no longer reaches
       VCTRL; the unit follows VDD/Rb.
     - pfdcp mode prints ``pfdcp.unit_tracking_pct`` at every corner; rows ``bandwidth_low`` and
       ``bandwidth_high`` in model mode.
   * - T3
     - The CPU budget could not hold with the faults' reruns.
     - high
     - As L5; faults aim at short benches: the model, pfdcp and logic benches and the logic's flow.
     - ``.ci/run``'s CPU minutes (263.4 and 136 min 56 s on two cores in the CI run of a627aa7, 272.2 and 142 min 38 s in that of 28fac98, open as cpu-run);
       the notes on runs; the notes on planted faults give each fault's reruns.
   * - T4
     - An rms gap against an rms response magnifies a 0.1% ring-fit offset to 20 to 25%.
     - medium
     - The largest gap over the first 100 cycles as a share of the step, the model started at the settling
       run's own frequency at the preset.
     - row ``model_agreement`` (loop mode).
   * - T5
     - A core whose ring runs elsewhere than its bench passes every loop row.
     - medium
     - The core's mean DIVCLK frequency over its ten transistor cycles within 0.5% of N·fref.
     - row ``lock_core_frequency`` (core mode).
   * - T6
     - The logic case for a target outside the cover used fixed targets that a correct controller covers.
     - low
     - Targets per corner from the model: 0.9 times the slowest band's 0.41-tap frequency and 1.1 times the
       fastest band's 0.59-tap frequency.
     - logic bench case 3.
   * - T7
     - A slow drift could not be flagged before a cycle slip with the detector as planned.
     - low
     - Pass when the flag rises no later than the first slip and no slip goes unflagged. Built by taking DIVCLK's
       count on REF's falling edge, so that the flag rises at half a cycle of phase error.
     - logic bench case 6.
   * - T8
     - No bench put threshold offsets on the PFD, pump and bias; ten seeds at the trim's code read 31.5 ps at tt.
     - high
     - Replica sources 128 fins, unit 8 fins, dump buffer eight times larger.
     - row ``static_phase_error_mismatch`` (pfdcp mode).
