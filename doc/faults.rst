Planted faults
==============

Each fault in ``signoff/mamvo.toml`` is a patch that the faults check applies to a copy of the project. The
check then runs the entry's build command and reruns the one row that the entry names, at every corner, and
the row must fail with a figure where it passes on the clean design. Every patch says in its first lines that
it is a deliberate test bug. We chose slips that a designer could make and aimed them at short benches, so
the reruns cost the model bench and the div bench at three corners, the logic bench once, and for the layout
fault the flow from detailed routing on.

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 20 20

   * - Patch
     - Slip
     - Row it fails
     - With the patch (tt, ss, ff)
     - Clean (tt, ss, ff)
   * - ``loop_filter_c2.patch``
     - C2 of ``mamvo_lf`` entered as 12 pF in place of 1.2 pF. At unit scale the ripple pole moves from about
       22 MHz to about 3 MHz, close to the crossover.
     - phase_margin (model.pm_min_deg, at least 55°)
     - 26.2°, 23.7°, 28.9°
     - 62.8°, 60.8°, 62.6°
   * - ``divider_held_bits.patch``
     - The held P2 and P3 bits of the divider's ratio register crossed, so the ratio 15 counts 11 and the ratio
       25 counts 21.
     - divider_counts (div.count_errors, at most 0)
     - 2, 2, 2
     - 0, 0, 0
   * - ``band_search_distance.patch``
     - The band search's distance of its last trial copied from the neighbour's line, so both distances read
       the neighbour's count, tie, and the faster band is kept.
     - logic_bench (logic.failures, at most 0, no corner)
     - 10
     - 0
   * - ``router_one_pass.patch``
     - The detailed router's iteration bound set to zero, as for a look at the violations of its first pass,
       and left in.
     - flow_routing (flow.route_violations, at most 0, no corner)
     - 843
     - 0

The figures of the first three patches come from the faults check of commit c39ca50 (``signoff run signoff/mamvo.toml --only
faults -j 1``), and ``signoff sim`` runs of commit 1d14213 with each patch applied to a copy of the project gave
the same. The clean figures come from the CI run of 739948d, and the clean reference run of that faults check
repeated them for the phase margin and the divider. The phase margin comes from the loop model fitted to the
schematic benches at each corner, and the divider's counts from the schematic.

- The C2 fault also takes the least bandwidth under its limit of 3.75 MHz (2.79, 2.50 and 3.42 MHz at tt, ss
  and ff). The loop still calibrates and locks at every ratio, so each row of the model bench keeps its figure.
- The divider fault leaves every other ratio of the bench's program as it was. Its two wrong counts are the
  same at every corner, at 9.64, 7.68 and 12.04 GHz.
- The band search fault fails the slower target of the neighbour case at every corner (three checks) and six
  of the nine cold starts, which end one band fast (seven checks, one of them a pump code 1.06 steps from the
  model's at ss). All eight cases run to their end.

The reruns of the three faults in that check took 8.8 CPU minutes for the model bench (183, 147 and 196 s at
tt, ss and ff), 5.5 for the div bench (112, 103 and 115 s) and 0.4 for the logic bench, against the plan's
shares of about 9, 5 and 1. The div bench is half a minute over its share. The check itself ended in error,
not in a verdict on the faults: run alone, it also runs a clean reference of every row of the specification
(ring, quad, noise, model, div and pfdcp had run), one bench at a time, and that run passed its 60-minute
time-out, so each fault was reported as an error while its own run had failed its row as the table shows.

In the CI run of 58a5cb0 (``bash .ci/run`` on a clean clone, a whole ``signoff run``) the faults check passed,
4 of 4, in 508 s of wall time: each patched copy failed its row (phase_margin, divider_counts, logic_bench,
flow_routing with 1,407 router violations after one pass). In a whole run the check took its clean figures from
the run itself and started no clean reference run. The reruns took 3.0, 2.8 and 4.3 CPU minutes for the model
bench, 1.9, 1.8 and 2.9 for the div bench and 0.4 for the logic bench.

The layout fault's figures come from its patch applied by hand to a copy of the project with its build at
commit c0cea61, where ``make flow`` redid detailed routing and what follows it and ``signoff sim
signoff/mamvo.toml flow`` read 843 violations after pass 0 (row flow_routing missed); its clean figure comes
from ``make flow`` on an empty build at that commit. Both are from the routed layout. The four slacks of the
patched copy stayed positive (45.4 and 53.1 ps at the slow corner, 1,187 and 20.9 ps at the fast one), so
only the route row fails. The copy's ``make flow`` took 14.2 CPU minutes against the plan's 9 for this fault:
pass 0 alone took 9.6 of them, the rest of the route step 0.7, the final stages 1.7, and the corner slacks,
activity run and power 2.2. The faults check itself was not run with this patch. The layout fault comes with the
logic's flow and is described with it (notes on the logic's layout, Layout fault).
