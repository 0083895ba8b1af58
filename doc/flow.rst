Layout of the control logic
===========================

We lay out ``mamvo_ctrl`` with the stock OpenROAD-flow-scripts (ORFS) on the asap7 platform, from the RTL
through synthesis, floorplan, placement, clock tree, global and detailed routing to the final GDS. ``make flow``
runs ``flow/mamvo_ctrl.tcl``, which drives ORFS's own make with ``flow/config.mk`` and ``flow/mamvo_ctrl.sdc``,
and puts all of its work under ``build/flow``. ORFS's make redoes only the stages whose files changed, and the
script starts afresh when ``flow/config.mk`` or the clock-tree hook changes, since ORFS tracks files rather than
settings; a change of the router's settings alone (``flow/detail_route.mk`` and its pass schedule
``flow/detail_route.tcl``) redoes detailed routing and what follows. After the flow the script writes three
files of its own:

- ``build/flow/corner_slack.rpt``: the worst setup and hold slack of the routed block at the slow and the fast
  library corner, with the routed parasitics and the derate (``flow/corners.tcl``).
- ``build/flow/activity/activity.vcd``: switching activity from a gate-level Icarus run of the routed netlist
  (``flow/mamvo_ctrl_activity.sv``).
- ``build/flow/logic_power.rpt``: the plain ``report_power`` table of the routed block at the typical library
  corner with that activity (``flow/power.tcl``). The power bench reads its Total row.

The flow bench (``python3 bench/mamvo_bench.py flow``) runs the script, which finds its results current after
``make all`` or makes them, and prints the router's violations from ORFS's route metrics and the four slacks from
the corner report. ``make layout-plot`` draws ``doc/plots/ctrl_layout.png`` from the final GDS.

Floorplan
---------

- A square core at 40% utilisation with a 2 µm margin, on the platform's rows, taps and power grid (M1 and M2
  rails, M5 and M6 straps). At 50% (placement density 0.60) the detailed router took about as long, and at 80%
  a third longer.
- Placement density 0.50, timing-driven and routability-driven global placement, with each cell padded by 2
  sites on either side for global placement and 1 for detailed placement, which spaces the pins that the
  detailed router must reach.
- Ports placed by ORFS's pin placer on M4 and M5; signals routed on M2 to M5, clocks on M4 and M5.
- The global router keeps the platform's 25% capacity derate on M2 to M5, but derates M2 by 90%
  (``flow/fastroute.tcl``), so its guides leave M2 to the pins and the rails and the detailed router meets
  fewer violations in its first pass.
- Synthesis flattens the design (6,516 cells from Yosys, 944 of them flip-flops). asap7 offers only the
  set-reset flip-flop with an asynchronous reset, so each flip-flop's unused set or reset input has a tie cell
  of its own.

Constraints
-----------

Times are in ps, as the asap7 libraries give them.

.. list-table:: Clocks
   :header-rows: 1
   :widths: 14 14 72

   * - Clock
     - Period
     - Reason
   * - REF (``ref_clk``)
     - 4,000 ps
     - 250 MHz reference
   * - DIVCLK (``div_clk``)
     - 2,160 ps
     - shortest divider cycle, 7 VCO periods just below 3.25 GHz

.. list-table:: Port delays
   :header-rows: 1
   :widths: 26 12 18 44

   * - Ports
     - Clock
     - Delay
     - Reason
   * - ``p``, ``ext``
     - DIVCLK
     - output, max 360, min 0
     - The divider loads them on its own DIVCLK edge and they may change until 40 ps before the next. With up to
       320 ps of DIVCLK wire from the divider to this block, they must settle 2,160 − 40 − 320 = 1,800 ps after
       our edge; the earliest change is our own edge (a wire of no delay).
   * - APB inputs
     - REF
     - input 1,000
     - the bus master launches a quarter cycle ahead
   * - ``prdata``, ``pready``
     - REF
     - output 1,000
     - the bus master samples a quarter cycle after our edge
   * - analog controls (``band``, ``icp``, ``cpen``, ``force_vctrl``, ``fsel``, ``en``)
     - REF
     - output 1,000
     - static levels into the ring, pump and filter; a quarter cycle of wire
   * - status (``locked``, ``lol``, ``error``)
     - REF
     - output 1,000
     - flags read on REF
   * - ``rst_n``
     - REF
     - input 0, max delay 2,160, no hold
     - asserted at once, released through the reset synchronisers of each clock

Outputs carry 2 fF and inputs are driven by a BUFx2 cell.

.. list-table:: Exceptions
   :header-rows: 1
   :widths: 30 30 40

   * - From, to
     - Exception
     - Guard
   * - REF to ``cross_words.target_data``
     - max delay 2,160 without clock latency, no hold
     - toggle handshake: the held word waits for the synchronised request (``mamvo_cross``)
   * - REF to ``cross_words.sync_request.first``, DIVCLK to ``cross_words.sync_acknowledge.first``
     - the same
     - two-flop synchronisers of the handshake (``mamvo_sync``)
   * - REF to ``count_unit.sync_window.first``, DIVCLK to ``count_unit.sync_done.first``
     - the same
     - two-flop synchronisers of the count window and its done toggle (``mamvo_count``)
   * - DIVCLK to ``count_unit.count``
     - the same
     - the held count waits for its synchronised done toggle (``mamvo_count``)
   * - DIVCLK to ``lockdet.gray_fall``
     - the same
     - Gray-coded edge count, taken on REF's falling edge and then synchronised (``mamvo_lockdet``); the bound
       keeps its bits within one DIVCLK cycle of each other
   * - ``rst_n``
     - the same
     - reset synchronisers (``mamvo_reset_sync``)

Every other path between REF and DIVCLK is timed as it stands. On the routed block the timer finds no crossing
beyond these (65 endpoints from REF to DIVCLK with ``rst_n``'s two, 22 back, no hold check across), and
``check_setup`` reports nothing unconstrained.

Corners and derate
------------------

Synthesis maps to the slow library (``CORNER = WC``). Placement, the clock tree and routing repair timing at two
corners at once, slow (``WC_NLDM_LIB_FILES``, SS at 0.63 V) and fast (``BC_NLDM_LIB_FILES``, FF at 0.77 V), with
20 ps of hold margin. The SDC sets a 5% derate, 0.95 early and 1.05 late on cells and nets, which holds at both
corners. Following the closing notes, ORFS's own repair after the clock tree is skipped and
``flow/post_cts.tcl`` reads the SDC again with the tree built (propagated clocks), then repairs timing and
legalises. The detailed router is bounded at 12 passes. The global route step already finds every pin's access
points, and the detailed router reuses them (``-no_pin_access``) rather than searching again; its arguments
replace ORFS's own in ``flow/detail_route.mk``. Its passes follow OpenROAD's own schedule with two changes
(``flow/detail_route.tcl``, which ORFS sources before it routes): pass 0 takes one maze iteration in each
window instead of three, and passes 1 and 2 rip up only the nets at violations instead of every net of a
window that holds one (Time, Pass schedule). ORFS's timing reports at each stage and its IR drop analysis are
off, since nothing reads them.

Results
-------

The figures below come from two runs of ``make flow`` on an empty ``build/flow`` with an empty HOME, with the
flow's files of commit c0cea61, on the routed layout (not a schematic). Both runs gave the same figures and the
same routed netlist, and the flow bench (``signoff sim signoff/mamvo.toml flow``) printed the same route and
slack figures after each. The earlier settings' column is the run of the files of commit e503c85, which the CI
run of 58a5cb0 repeated.

.. list-table::
   :header-rows: 1
   :widths: 34 36 30

   * - Figure
     - Now (c0cea61)
     - Earlier settings (e503c85)
   * - die, core
     - 50.9 × 50.9 µm, core 2 µm inside
     - the same
   * - cells placed (fill cells aside)
     - 7,957: 944 flip-flops, 3,954 gates, 1,266 inverters, 947 tie cells, 298 repair buffers, 115 clock
       buffers and inverters, 433 tap cells
     - 7,930, with 278 repair buffers and 108 clock buffers and inverters
   * - cell area, utilisation
     - 963 µm², 44%
     - 961 µm², 44%
   * - wire, vias
     - 20.7 mm, 57,853
     - 19.7 mm, 58,004
   * - router violations by pass
     - 843, 22, 1, 0
     - 1,407, 128, 38, 0
   * - router violations at the end
     - 0
     - 0
   * - setup slack, slow corner
     - 0.0448 ns
     - 0.0295 ns
   * - hold slack, slow corner
     - 0.0539 ns
     - 0.0547 ns
   * - setup slack, fast corner
     - 1.188 ns
     - 1.181 ns
   * - hold slack, fast corner
     - 0.0215 ns
     - 0.0236 ns
   * - logic power at the typical corner (Total row)
     - 0.692 mW: flip-flops 0.333, clock tree 0.270, gates 0.089
     - 0.687 mW: flip-flops 0.333, clock tree 0.266, gates 0.088

The slow setup slack is still the MASH's sum into its output register ``y`` on DIVCLK at 2.16 ns (from
``ssc.offset[0]`` to ``modulator.mash.y[3]`` in ORFS's final report of these runs). The fast hold slack is the
MASH's LFSR, one flip-flop into the next. From the run of e503c85: P and EXT settle 270 ps after DIVCLK at the
slow corner against the 1,800 ps allowed, and change no sooner than 112 ps after it at the fast corner; REF's
paths keep 1.8 ns and the bounded crossings 1.9 ns. These were not read again.

Power and its activity
~~~~~~~~~~~~~~~~~~~~~~~

The power is OpenSTA's ``report_power`` on the routed block with the asap7 TT NLDM libraries (0.7 V), the
routed SPEF, and both clocks at 4 ns: REF at 250 MHz and DIVCLK at N = 16 of 4.0 GHz. The activity is not a
measurement of silicon. It comes from a bench of our own, ``flow/mamvo_ctrl_activity.sv``, that runs the flow's
routed netlist (``6_final.v``) in Icarus on the platform's cell models, with no delays:

- REF runs at 4 ns. DIVCLK comes from an ideal loop: each cycle lasts the ratio that P and EXT give times a VCO
  period of REF's 4 ns over the mean of the last 64 ratios, so DIVCLK keeps step with REF 100 ps behind it.
- Over APB the bench sets the calibration bypass with BAND 32 and ICP 28, then start, spreading, dither and
  s1[0] at N = 16. Lock comes after 1,282 REF cycles.
- The dump holds the first 2,000 REF cycles of spreading, 32 cycles after lock. The bench fails if lock is
  lost or the mean ratio does not fall by the spread's 20 to 60 counts; it read 15.9805.
- The netlist's names go straight to the timer, so every pin is annotated: 24,309 pins from the VCD in the
  runs of c0cea61 (24,255 in that of e503c85), none left to the timer's default activity.

Time
~~~~

CPU and wall seconds of the two clean runs of c0cea61 (two threads, six other jobs sharing the machine's 8
cores), from ORFS's own stage logs and ``build/flow/flow.time``, beside the CPU of the run of e503c85:

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 16 12 14

   * - Stage
     - First run, CPU s
     - Wall s
     - Second run, CPU s
     - Wall s
     - e503c85, CPU s
   * - synthesis
     - 38
     - 38
     - 31
     - 31
     - 23
   * - floorplan, taps, power grid
     - 54
     - 52
     - 52
     - 51
     - 36
   * - placement
     - 199
     - 175
     - 168
     - 134
     - 98
   * - clock tree and its repair
     - 94
     - 68
     - 75
     - 56
     - 47
   * - global route with repair
     - 162
     - 101
     - 135
     - 85
     - 190
   * - detailed route
     - 1,748
     - 915
     - 1,536
     - 800
     - 1,389
   * - fill, final, report, GDS
     - 92
     - 83
     - 86
     - 76
     - 67
   * - corner slacks, activity run, power
     - 148
     - 147
     - 135
     - 129
     - 104
   * - whole flow
     - 2,535 (42.3 minutes)
     - 1,578
     - 2,218 (37.0 minutes)
     - 1,360
     - 1,955 (32.6 minutes)

The router's passes:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Pass
     - Violations after it
     - First run, CPU s
     - Second run, CPU s
     - Wirelength µm
   * - 0
     - 843
     - 780
     - 626
     - 20,855
   * - 1
     - 22
     - 867
     - 800
     - 20,717
   * - 2
     - 1
     - 60
     - 62
     - 20,714
   * - 3
     - 0
     - 2
     - 2
     - 20,714

Passes 0 and 1 reroute every net and took 93 to 94% of the router's CPU. Both runs are far past the plan's 21 CPU
minutes for the flow, and past the trial branch's 22.9 with nearly the same settings (below), while the
router's violations by pass repeat the trial's exactly. The same files took 42.3 and 37.0 minutes, and the same
pass 0 took 780, 626 and, in the layout fault's copy, 577 CPU s, so the machine's load moves these figures by a
third. Two CI runs of the same files since then, each in a clean clone on two cores of its own
(``taskset -c 0,1``), took 31.2 CPU minutes (commit 28fac98, 1,227 s of wall time, pass 0 516 CPU s and pass 1
580) and 40.8 (commit 80094fc, 1,562 s, pass 0 715 and pass 1 811), the second with one other job at most on the
machine. The router's violations by pass repeated, 843, 22, 1 and 0, in both. The budget stays open (design
failures, Logic layout).

A second ``make flow`` with nothing changed took 6 CPU s with the earlier settings, nearly all of it ORFS's
make, which merges the GDS again each time; with these settings it was not timed, but the flow bench's run
after the first clean run, which found everything current, took 11 CPU s in all. With the earlier settings the
router's first two passes cost 16 to 17 minutes at 50%, 40% and 80% alike, and two runs of the same files
differed by 10% in the router's CPU.

Pass schedule
~~~~~~~~~~~~~

OpenROAD's schedule rips up every net of a window in passes 0 to 2, and from pass 1 on it skips only the windows
that hold no violation. The 843 violations after pass 0 lie all over the core, so pass 1 cost as much as pass 0.
``flow/detail_route.tcl`` replaces the schedule's first three passes:

- pass 0 takes one maze iteration in each window instead of three;
- passes 1 and 2 rip up only the nets at violations, as the schedule's passes from 3 on do.

Every other setting of each pass is OpenROAD's, and ``-droute_end_iter`` still bounds the passes, so the layout
fault still stops after pass 0. ORFS's timing reports at each stage and its IR drop analysis are off
(``SKIP_REPORT_METRICS``, and no supply nets for IR drop); nothing read them.

We ran ``make flow`` on an empty ``build/flow`` at commit 5cf166e and then at commit 87f0847, one after the other,
each with two threads on the same two cores (``taskset -c 2,3``) while other jobs shared the machine. We
then made the layout fault's build (``make flow-layout``) in a copy of each with its build and the patch, in the
order 87f0847, then 5cf166e, and last ran ``make flow`` at 5cf166e again in its copy. All figures come from the
routed layout.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 5cf166e
     - 87f0847
   * - router violations by pass
     - 843, 22, 1, 0
     - 1,415, 15, 6, 1, 1, 0
   * - router CPU s by pass
     - 638, 792, 72, 2
     - 574, 645, 19, 7, 2, 123
   * - route step, CPU s
     - 1,549
     - 1,410
   * - stages that wrote timing reports, CPU s
     - 358
     - 215
   * - whole flow, CPU
     - 2,177 s (36.3 minutes)
     - 1,936 s (32.3 minutes)
   * - whole flow, wall
     - 1,330 s
     - 1,185 s
   * - slacks: slow setup, slow hold, fast setup, fast hold
     - 44.84, 53.88, 1,187.85, 21.51 ps
     - 44.74, 53.36, 1,186.34, 21.06 ps
   * - layout fault: violations, pass 0 CPU s
     - 843, 686
     - 1,415, 572
   * - layout fault's ``make flow-layout``: CPU, wall
     - 829 s (13.8 minutes), 470 s
     - 684 s (11.4 minutes), 387 s

The stages with timing reports are the floorplan, the resize and detailed placement, the clock tree, the global
route and the final report. The second run of 5cf166e took 2,152 CPU s (1,313 s of wall time): the router 1,484 s
(620, 777, 48 and 1 s by pass, with the same violations), the stages with timing reports 394 s, and the same
slacks and power. The stages that neither change touches (synthesis, the floorplan's macro, tap and grid steps,
the first two placements) took 66 and 75 CPU s in the two runs of 5cf166e and 86 s at 87f0847.

The flow bench (``signoff sim signoff/mamvo.toml flow``) read 0 violations and 0.04474, 0.05336, 1.186 and
0.02106 ns at 87f0847; the corner report of 5cf166e gives 0.04484, 0.05388, 1.188 and 0.02151 ns, as in the CI
run of a627aa7. The new routing moves the slacks by 0.1 to 1.5 ps, and all four stay
positive; the same files route to the same slacks in every run, so this is no run-to-run noise. The logic's
power report read 0.692 mW in its Total row at 87f0847, as in the CI run of a627aa7. In the patched copies
the flow bench read 1,415 violations at 87f0847 and 843 at 5cf166e, and row flow_routing missed in both.

Runs of the router alone, from the global route of the run of 5cf166e with two threads on the same two cores,
tell the two changes apart:

- passes 1 and 2 at violations only, pass 0 as OpenROAD's: 843, 7, 1, 1, 0 violations; 705, 611, 8, 2 and 116
  CPU s by pass, 1,452 s in all;
- with pass 0 at one maze iteration as well: 1,415, 15, 6, 1, 1, 0; 552, 643, 18, 7, 3 and 126 CPU s, 1,359 s;
- pass 0 at one maze iteration alone, then the same with ``OMP_WAIT_POLICY=PASSIVE`` so that idle threads
  sleep at once: 581 and 644 CPU s. Not kept.

Pass 1 at violations only still visits nearly every window and gains about a fifth; one maze iteration in
pass 0 gains a fifth of pass 0 and costs pass 1 little. Pass 0 at one iteration read 552, 574, 572 and 581 CPU s
in four runs, OpenROAD's pass 0 620, 638, 686 and 705. Both budgets stay open: the flow at 32.3 minutes against the
plan's 21, the layout fault at 11.4 against 9.

Trials on a branch
~~~~~~~~~~~~~~~~~~

After the CI run of 58a5cb0 we tried cheaper settings on a branch that the repository does not hold, each run
from synthesis or placement with two threads on a loaded machine, so its CPU figures move by 10 to 20%;
violation counts repeat.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Settings
     - Router CPU s
     - Violations by pass
     - Slow setup slack ps
   * - as in CI (40%, density 0.50)
     - 1,227
     - 1407, 128, 38, 0
     - 29.5
   * - placement padding 2 and 1 sites
     - 1,190
     - 1284, 60, 8, 0
     - 13.9
   * - padding, signals on M2 to M5
     - 1,121
     - 1354, 77, 6, 0
     - 33.4
   * - padding, M2 to M5, M2 derated 0.9 for the global router
     - 861
     - 843, 22, 1, 0
     - 44.8

The last routed clean with all four slacks positive, and its whole flow took 22.9 CPU minutes against 32.6.
Pin access runs twice, in the global route step and again at the start of detailed routing; a further trial
with ``-no_pin_access`` on the detailed router gave the same violations by pass, wirelength and vias for 11%
less CPU (the plan, Model and benches).
The router's passes 0 and 1 reroute every net whatever violations are left, and make up 95% of its CPU; one
thread in place of two gave the same CPU. One shared tie cell for all flip-flops made pin access and global
routing dearer. The branch was not run in CI. We rebuilt its last settings from this description, with
``-no_pin_access`` added, and they are now the flow's (Floorplan above): the router's violations by pass
repeated exactly, 843, 22, 1 and 0, but the CPU did not (Time).

What was run
------------

With the settings of c0cea61:

- ``make flow`` twice, each from an empty ``build/flow`` with an empty HOME, each followed by
  ``signoff sim signoff/mamvo.toml flow``.
- The layout fault's patch by hand in a copy of the project with its build: ``make flow`` under
  ``/usr/bin/time``, then ``signoff sim signoff/mamvo.toml flow``.
- ``python3 -m pytest -q tests``.

Not run with these settings: the faults check (``signoff run signoff/mamvo.toml --only faults``), the power
bench, which reads the flow's Total row, and ``make layout-plot``; the picture below is of the earlier settings'
layout.

With the earlier settings:

- ``make flow`` from an empty ``build/flow`` with an empty HOME, and again with nothing changed.
- ``signoff sim signoff/mamvo.toml flow``, and ``make test`` (pytest).
- ``signoff run signoff/mamvo.toml --only faults`` with the layout fault below.
- Trial runs of the floorplan: the core at 50% and density 0.60, at 40% with area-driven synthesis (stopped in
  the floorplan's repair), and at 80% with density 0.94.

Not run: the flow's ``make lvs``, which fails as installed and is left out, and KLayout's DRC deck. Signoff
does not judge this layout (the configuration is of kind models); its figures are the flow bench's.

Layout fault
~~~~~~~~~~~~

``tests/faults/router_one_pass.patch`` sets the detailed router's iteration bound to zero, as a look at the
violations of its first pass would, and leaves it in. The router then stops after pass 0 with the violations
that its later passes clear, and the row flow_routing fails. A floorplan slip gave no failing figure: the core
at 80% still routed clean, and a denser one leaves the placer no room.

The router's settings lie in ``flow/detail_route.mk``, which ``flow/config.mk`` includes. When that file alone
has changed, the script removes only the detailed route's results and what follows them. The fault's build is
``make flow-layout``, which runs the script with the argument ``layout``: the patched copy redoes detailed
routing, the final stages and the corner slacks, and keeps the rest of the build that the fault check copies.
The flow bench runs the script the same way, since it reads only the route metrics and the corner slacks; the
power bench refuses a logic power report older than the routed layout, so that a layout remade by the flow
bench alone is never reported with the power of the one before.

With the settings above, the patch applied by hand to a copy of the project with its build at commit c0cea61
(``patch -p1``, then ``make flow`` under ``/usr/bin/time`` and ``signoff sim signoff/mamvo.toml flow``) gave
route_violations = 843, the count after pass 0 of the clean run, and the row flow_routing failed with that
figure; the four slacks stayed positive. The copy's ``make flow`` took 14.2 CPU minutes (809 s user, 43 s
system, 551 s wall) against the plan's 9:

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Step of the patched copy
     - CPU s
     - Wall s
   * - detailed route, pass 0
     - 577
     - 296
   * - detailed route, the rest of the step
     - 41
     - 25
   * - fill, final, report, GDS
     - 102
     - 100
   * - corner slacks, activity run, power, make
     - 131
     - 130
   * - whole
     - 852 (14.2 minutes)
     - 551

Pass 0 alone is past the 9 minutes. The same pass, on the same files, took 780 and 626 CPU s in the two clean
runs and 577 s here, so on this shared machine the load moves it by a third. We looked for a cheaper slip in the router's
settings and found none that ends in a figure. From our reading of ORFS's variables and the router's arguments,
every other setting within reach (the layers, via generation, the antenna repair's rounds) still has pass 0
route every net, and ``SKIP_DETAILED_ROUTE`` writes the route stage without detailed routes and without a
violation count, which the flow bench takes as a failed run, not a figure. None of these was run, and the
fault's share stays open.

A first check, with the bound at one and the router's settings still in ``flow/config.mk``, ran
``signoff run signoff/mamvo.toml --only faults``: the patched copy's flow bench gave route_violations = 128 (after
passes 0 and 1), and the row flow_routing failed. The check then started its run of the clean copy with every
row of the specification, eight at a time, and we stopped it, so the check as a whole ended in an error. It took
32.2 CPU minutes, nearly all of them the patched copy's whole flow.

.. image:: plots/ctrl_layout.png
   :width: 60%

The picture shows the routing metals M2 to M7 of the earlier settings' final GDS in the kit's colours (``make
layout-plot``); it was not drawn again for the settings now in the flow, which route signals on M2 to M5.
