Planted faults
==============

Each fault in ``signoff/mamvo.toml`` is a patch that the faults check applies to a copy of the project. The
check then runs the entry's build command and reruns the one row that the entry names, at every corner, and
the row must fail with a figure where it passes on the clean design. Every patch says in its first lines that
it is a deliberate test bug. We chose slips that a designer could make and aimed them at short benches, so
the reruns cost the model bench and the pfdcp bench at three corners, the logic bench once, and for the layout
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
   * - ``pump_dump_grounded.patch``
     - The drain of NPD3 in ``mamvo_cp``, the switch that steers bit 3's up current to the dump node while UP
       is low, wired to VSS in place of the dump node.
     - static_phase_error (pfdcp.spe_ps, at most 20 ps)
     - 21.81 ps, 28.01 ps, 16.48 ps
     - 3.45 ps, 6.56 ps, 1.18 ps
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
     - 1,415 (843 before commit 87f0847)
     - 0

The figures of the C2 and band search faults come from the faults check of commit c39ca50 (``signoff run
signoff/mamvo.toml --only faults -j 1``), and ``signoff sim`` runs of commit 1d14213 with each patch applied to a
copy of the project gave the same. Their clean figures come from the CI run of 739948d, and the clean reference
run of that faults check repeated them for the phase margin. The phase margin comes from the loop model fitted
to the schematic benches at each corner.

The pump fault's figures, with the pump sized for threshold matching, come from the faults check of the CI run
of 9448437 and its clean figures from the same run, all from the schematic. Our own runs of the pfdcp bench on a
patched copy with the same schematics and bench gave the same. With the first-cut pump the fault read 22.85, 26.54 and 19.97 ps
against 2.50, 4.49 and 0.57 ps clean (CI run of 28fac98).

- The C2 fault also takes the least bandwidth under its limit of 3.75 MHz (2.79, 2.50 and 3.42 MHz at tt, ss
  and ff). The loop still calibrates and locks at every ratio, so each row of the model bench keeps its figure.
- The pump fault fails the row at tt and ss and leaves it met at ff, at 16.48 ps against 20: the check catches
  it at two corners of three. The worst end is the window's high end at every corner. The unit current,
  tracking and mismatch keep their values, since the DC sweep measures the up currents with UP high, where the
  slipped switch is off. The same run's mismatch row reads 23.4, 30.2 and 17.0 ps with the fault, though the
  check reruns only static_phase_error.
- The band search fault fails the slower target of the neighbour case at every corner (three checks) and six
  of the nine cold starts, which end one band fast (seven checks, one of them a pump code 1.06 steps from the
  model's at ss). All eight cases run to their end.

Before the pump fault, the fault on a transistor row was ``divider_held_bits``: the held P2 and P3 bits of the
divider's ratio register crossed, which failed divider_counts with two wrong counts at every corner and reran
the div bench. The next two paragraphs are runs with that fault.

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

In the CI run of 9448437 the pump fault's reruns of the pfdcp bench took 174, 154 and 179 CPU seconds at tt, ss
and ff, since the bench now runs its ten seeds of mismatch and the ring for the trim's code as well. Before that,
they took 98, 86 and 98 CPU seconds at tt, ss and ff in our runs, 4.7 CPU minutes, on a machine shared with
other runs. On the same machine the clean bench took 75, 81 and 102 s, and
in the CI run of 58a5cb0 it took 0.9, 0.8 and 0.9 minutes, so we expect the fault to cost about 2.6 CPU minutes
in CI, within the plan's share of 3, against the div bench's 6.6 for the divider fault in that run.

In the CI run of 28fac98 (``bash .ci/run`` on a clean clone pinned to two cores, a whole ``signoff run``) the
faults check passed, 4 of 4, in 1,244 s of wall time. The pump fault read 22.85, 26.54 and 19.97 ps at tt, ss
and ff, as in our runs, and its pfdcp reruns took 93, 70 and 101 CPU s (4.4 minutes, past the plan's 3). The C2
fault read a phase margin of 26.2, 23.7 and 28.9° and a least bandwidth of 2.79, 2.50 and 3.42 MHz, with model
reruns of 324, 259 and 323 CPU s (15.1 minutes against 9); the band search fault failed 10 checks of the logic
bench (54 CPU s); the layout fault's copy read 843 violations, and its flow bench took 10 CPU s after the copy's
``make flow`` (not in the logs). Since that run the layout fault's build is ``make flow-layout``, which stops
after the corner slacks: in a copy of the project with its build and the patch it took 848 CPU s, on two cores
of a machine that other jobs shared, and ``signoff sim signoff/mamvo.toml flow`` then read 843 violations with the
four slacks at 45.4, 53.1, 1,187 and 20.9 ps.

Since commit 87f0847 the router's pass 0 takes one maze iteration in each window (notes on the logic's layout,
Pass schedule). In a copy of the project at that commit with its build and the patch, ``make flow-layout`` took
684 CPU s (387 s of wall time) against 829 s (470 s) in the same kind of copy at commit 5cf166e run just after
it, and ``signoff sim signoff/mamvo.toml flow`` read 1,415 violations against 843, with the four slacks at
45.5, 52.9, 1,187 and 20.8 ps against 45.4, 53.1, 1,187 and 20.9 ps; row flow_routing missed in both.

Trials for the fault on a transistor row
----------------------------------------

We tried one slip at a time in a line of the netlisted ``mamvo_cp``, in copies of commits 77b6b11 and 283c9c6,
whose schematics are the same, and ran the pfdcp bench with ``signoff sim`` at ss and ff, the corners with the
longest and shortest reset overlap. The
bench reads the error where the net charge crosses zero between offsets of −30 and +30 ps, so a slip must put
the error between 20 and 30 ps at every corner, or the bench stops with no figure. Where it stopped, the table
gives the crossing of a straight line fitted to the five charges, as an estimate.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Slip
     - ss (ps)
     - ff (ps)
     - Note
   * - Down steering switch of bit 4 (NND4) at 16 fins in place of 4
     - 9.15
     - 2.72
     - met
   * - Up dump switch of bit 3 (NPD3's drain) on VSS
     - 26.54
     - 19.97
     - chosen; 22.85 at tt
   * - Up dump switch of bit 4 (NPD4's drain) on VSS
     - no figure
     - no figure
     - about 48 and 41 by the fit
   * - Up dump switch of bit 3 (NPD3's drain) on VDD
     - 8.70
     - 8.35
     - met
   * - Up dump switch of bit 4 (NPD4's drain) on VDD
     - 29.34
     - 21.79
     - 18.35 at tt, met
   * - Up dump switch of the off bit 5 (NPD5's drain) on VDD
     - no figure
     - no figure
     - about −61 and −62 at the low end by the fit
   * - Up dump switch of the off bit 5 (NPD5's drain) on VSS
     - no figure
     - 22.52
     - about 38 at ss by the fit
   * - Up dump switch of the off bit 5 (NPD5's drain) on DNB
     - 12.84
     - no figure
     - met at ss; at ff the DC sweep's operating point failed
   * - Up dump switch of bit 3 (NPD3's gate) on VDD
     - no figure
     -
     - the DC sweep had not ended after 4 CPU minutes, so we stopped it
   * - Down dump switch of bit 3 (NNX3's drain) on VDD
     - 22.03
     - 17.65
     - met at ff
   * - Down dump switch of bit 4 (NNX4's drain) on VDD
     - no figure
     - no figure
     - about −43 and −39 at the low end by the fit
   * - Down dump switch of bit 4 (NNX4's drain) on its own gate, DNB
     - no figure
     - no figure
     - about −39 and −37 at the low end by the fit
   * - Down dump switch of bit 4 (NNX4's drain) on UPB
     - no figure
     - no figure
     - about −51 at the low end at both corners by the fit
   * - Down dump switch of bit 4 (NNX4's drain) on VSS
     - 7.75
     - 5.95
     - met
   * - Down dump switch of the off bit 5 (NNX5's drain) on VDD or VSS
     - no figure
     - no figure
     - the low end's charge no longer rises with the offset
   * - Replica up source (NRPS) at 20 nm in place of 40 nm
     - no figure
     - no figure
     - about 74 and 57 by the fit
   * - Down source of bit 3 (NNS3) at 20 nm in place of 40 nm
     - 27.39
     - 17.67
     - the bit's down current about 1.7 times its up current at both corners

- A slip of a source or the replica changes the ratio of up to down current, and moves the error in proportion
  to the reset overlap, 73.9 ps at ss against 40.4 ps at ff. With the clean errors added, we estimate that no
  ratio puts both corners between 20 and 30 ps; the 20 nm down source of bit 3 shows it, 27.39 ps at ss and
  17.67 ps at ff for the same current ratio.
- A dump switch wired to a rail gives an error much closer from corner to corner, but its size comes in steps
  of two with the bit: bit 3 gives about 20 ps and bit 4 about 40 ps. Bit 3's up switch on VSS and bit 4's up
  switch on VDD each failed the row at two corners with a figure at every corner. The second lies 0.7 ps from the
  30 ps bound at ss, so we chose the first.
