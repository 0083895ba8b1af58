Design failures
===============

Each entry is something that did not work while the first loop was built, with its cause and the fix.

Ring
----

Plain binary bank capacitors
   Steps were 4.3% at the carries against 1.5% for the lowest bit. An off bit keeps part of its capacitor
   through the switch's drain capacitance and the fixed wire load, and the low bits keep more of theirs. We
   doubled the stage and sized each capacitor for an exact binary step; the largest step is now 2.8%.

Floor device gated from VDD
   Drift over temperature was 20%: at −40 °C the floor alone ran the ring above 4.0 GHz. A source-follower level
   shift on VCTRL left only 6% of span. The header and floor are now gated at their zero-temperature-coefficient
   points and the keepers stay unstarved, which gives 7.8% drift.

Starved keepers
   Feeding the keepers through the header made drift worse (16 to 22%), because their weakening when hot is part
   of the compensation. At 40 fins or more they latch the starved ring, so they are 24 fins.

Ring stuck after a start with ``uic``
   With every node at 0 V the floor was off and the header fully on, and the keepers held the forced state. The
   ring benches start from an operating point with the phases held at 0 V instead.

Floor and header gated at fixed shares of VDD
   At ff the slowest band ran 1.8 times faster than at tt and at ss band 0 ran at 0.74 of tt, so no bank of 3.5%
   steps could cover 3.2 to 4.8 GHz at all three corners. The kit's corners move the gate oxide (0.75 to 1.25 nm),
   which scales the drive by about ±30%, while the metal bank capacitors move the other way with cscale. The bank
   is now gate capacitance, which follows the oxide, and the slowest band at ff runs 1.21 times tt.

Bank bits tied to VDD when off
   Holding an off bit's channel at VDD through a PMOS, instead of leaving it floating, kept the gate's overlap and
   fringe capacitance on the output, and band 0 fell from 6.6 to 4.4 GHz at tt. The off bits float again. Their
   channels charge up within about a nanosecond of turning off, and the bench waits for it.

Temperature drift that changed sign with the corner
   With the starving gates at fixed shares of VDD, drift over 165 °C was −20% at ss (hot faster, the gates near
   threshold at 0.665 V) and +8% at ff. Gates at a diode's voltage plus 5% of VDD gave nearly one drift at every
   corner, but cold-faster by 7 to 11%: the overdrive held, so the mobility's fall when hot set the drift, and
   lower gate levels moved it by only a point for each 15 mV while the ring slowed. Each gate now takes 0.92 of
   its diode's voltage and 0.051 of VDD, so it falls a little less than the threshold when hot.

Slow bias recovery after the start
   With 100 kΩ dividers and 50 fF on the bias nodes, the header's gate-drain charge kept PHEAD moving for about
   5 ns after the start, and band 0 read 5% slow in a 1 ns window. The dividers are now 20 kΩ with 30-fin diodes at
   the same current density, and the ring settles within about 1 ns.

Step collapse at the bank's switches
   The start run failed with "timestep too small" at the bench driver's inner node when band 63 switched to band 0
   (all bits turning off, their channels left floating), and a drift run failed at its first time step at −40 °C.
   Taking the operating point without gmin stepping fixed the second. chgtol=1e-16 fixed the first but doubled
   the run time; trtol=1 fixes it at about the default's speed.

Bank bits sized as plain binary multiples
   An off bit keeps about 1.3 fins' worth of capacitance through its floating channel and the wire on it, the same
   for every bit, so the low bits lost more of their weight than the high ones. Band 0 to 1 stepped 2.2% while the
   carries stepped up to 3.2%, and with the wire load doubled to 0.3 fF the carries reached 3.9% at ff. Each bit is
   now about 8.7 fins a code plus 1.3 fins, with bit 1 a fin short for the carry from band 1 to 2.

Short settling in the first ring bench
   Segments read right after the start or after bits turned off came out up to 1% slow, which made the step from
   band 1 to band 2 read 3.6% at ff against 3.1% at the other taps. The bench now waits 3.5 periods of the
   slowest band after the start and 2.5 after a bit turns off, and takes the bands that need bits turned off
   from the top down, so that the largest change of the bank falls on the carry with the smallest step.

Rejected steps in the ring bench's longer runs
   The search, lock and drift runs stepped at 75 steps of their own bound, up to 4.1 ps, and with ``trtol=1`` the
   truncation error rejected a step at most edges: at ff the lock run rejected 1,174 steps against 2,975 accepted
   and took about 60 CPU s. No run now steps longer than band 0's bound over 50 (3.07 ps at ff), which took the
   lock run's deck outside the bench from 63.2 to 44.6 CPU s with its frequencies within 0.06% (notes on the
   ring bench).

Range at ss short at 0.8 of the schematic
   With the wire load doubled to 0.3 fF, band 0 at ss runs 5.07 GHz at the 0.50 tap (5.24 GHz at 0.15 fF), so at
   0.8 of the schematic, the most that an extracted ring is known to keep, the top of the range would be 4.06 GHz
   against 4.8. At tt and ff the cover holds at 0.8 (4.92 and 6.15 GHz at the top). Nothing is drawn on ASAP7,
   so this binds nothing, and the ring is unchanged; band 0 at ss needs about 18% more speed before a drawn
   ring could hold the range there.

Band search's band as a numpy integer
   The loop bench at ss ran its settling run through and then failed writing its record: the band was a numpy
   integer, which JSON refuses. The bracket search's next guess added the comparison of a run's numpy frequency
   with the target, a numpy bool, to a Python integer. At tt and ff the search ended on a guess made before any
   such comparison, so only ss showed it. The search now keeps its guess and its result Python integers, with a
   test that feeds it numpy frequencies.

Phase detector and pump
-----------------------

Dump current steered into the replica node
   With UP held on, the replica loop rebalanced that node and the up current ran to 236 µA at code 28. The
   off currents now go to a dump node of their own, held at VCTRL by a follower.

Five-transistor replica amplifier
   Its output could not reach the up-source gate voltage, so the replica did not track below about 0.25 V. Both
   input pairs now feed shared folded mirrors, and the amplifiers work across the window.

Forcing VCTRL through R1 at ss
   R1·C1 alone is 258 ns at ss, so VCTRL needed about 1.75 µs to settle to 0.1%. A second gate ties C1's node
   straight to the ladder tap.

Ladder gated by FORCE
   The 16-fin gating switches added about 0.8 kΩ and pulled the high tap to 0.393 V. The 6 kΩ ladder is now
   always on (82 µW), and its taps are exact.

Static phase error of the first cut
   The zero-offset charge was worth +11.9 ps and +5.0 ps at the window's ends with weak PFD drivers and one fin a
   µA in the switches. Stronger drivers, halved up switches and quartered down switches give 0.04 ps and 1.46 ps.

Reset overlap
   The overlap grew to 61 to 63 ps with the larger drivers. Delay inverters at 40 nm in place of 60 nm give
   52.7 ps.

Off bits leaking into VCTRL at 125 °C
   At ss the unit measured 1.30 µA up and 1.00 µA down at code 1, against 0.79 µA from VDD/Rb. The enable
   switches of the five off bits (124 fins a side) leak about 4 nA a fin at 125 °C, and their sources and
   steering switches carried it to VCTRL. An off bit's sources now have their gates turned off and sit parked
   at the dump node, so the unit follows VDD/Rb within 2% at every corner and code.

Front-end operating point at −40 °C
   At ff Newton ended in NaN on the PFD and pump deck with or without the pump's hints, and gmin, source and
   transient stepping all failed. At tt it settled the PFD's reset loop (five inversions) at mid-rail. A
   supply ramp with uic does start, but the bias takes about 100 ns to slew its 1 pF compensation node and the
   replica longer. The deck now starts with uic from the reset state of the PFD and the bias and amplifier
   node voltages that the DC sweep found at the same corner and VCTRL.

Capacitors to VDD under uic
   With uic the supply node started at 0 V, so the bias and replica gates, whose capacitors return to VDD,
   began 0.73 V above their set values. The supplies get their own .ic.

Time steps past 0.5 ps
   With the trapezoidal rule, maximum steps of 2 to 20 ps ended in a collapsed step at the drivers' edges,
   with chgtol at 0.1 fC or not. Gear with 10 ps steps holds at every corner and cuts the front end's run from
   about 7 CPU minutes to under half a minute.

Static phase error under threshold mismatch
   With threshold offsets on every device of the PFD, bias and pump (15 mV for one fin, ten fixed seeds), the
   error at the trim's code and mid window read −31.5 to +17.0 ps at tt and up to 30.8 ps at ss, against
   −2.7 ps with matched devices. The sources, their mirrors and the replica run in weak inversion, where 15 mV
   moves a current by about 40%. Offsets on one group of devices at a time gave, as rms over the seeds at tt:
   the replica's up and down sources (8 fins each) 10.8 ps, the code's sources (2 fins a unit) 6.5 ps, the dump
   buffer 5.3 ps, the bias 3.1 ps, the PFD 2.5 ps, the replica amplifier 0.7 ps and the switches 0.3 ps. The
   dump buffer's offset moves every switched source node between the dump level and VCTRL, so its charge adds
   to each cycle. We now give the replica's sources 128 fins at four times the current, the unit 8 fins (the
   diode 71), and the dump buffer eight times and the bias's mirror and amplifier four times their fins. The
   worst seed reads 10.0, 9.1 and 9.3 ps at tt, ss and ff, and the matched error at code 28 rose from 2.5 to
   3.4 ps at tt and from 4.5 to 6.6 ps at ss, a rise we have not traced.

Seed's idle operating point at ff with the dump fault
   The mismatch run starts each seed from the bias and pump's operating point at its code. With the planted
   dump fault (a dump switch wired to VSS) Newton's point failed at ff, and so did gmin and source stepping and
   the transient fallback, even from the DC sweep's node voltages as ``.nodeset``. A sweep of VCTRL up from the
   window's low end finds it, as the DC sweep of the bits does, and for one seed only without KLU.

Whole core's operating point lost at ss with the resized pump
   The core bench's first run, the operating point of the whole core at 125 °C, failed at ss with the resized
   pump at the same preset as before (gmin stepping, source stepping and the transient fallback). The front
   end's nodes now come from its own start before that run and are held there by ``.ic``, so Newton solves
   only the ring and the divider, and the point is found at tt and ss.

Divider
-------

Charge sharing in the TSPC stages
   With the clocked transistor at the rail end of the stack, the stack's charge reached the dynamic node and the
   cell toggled twice. The clocked transistor now sits next to the dynamic node.

Names that differ only in case
   SPICE names are case-insensitive, so ``mb`` and ``MB`` became one net and the cell stuck at mid-rail. The
   schematic uses whole-word names.

Bypassed cells left in any state
   Plain range extension left the bypassed cell where it stopped, so 16, 15, 16 counted 16, 15, 8. Latch clock
   gates now run a bypassed cell on to the state that starts a count and stop it there; cell 2's gate also
   waits for cell 3.

P read at the wrong edge
   Reading P at the start of a cell's modulus pulse left a stale bit in a held cell (31 after 4 counted 19), and
   EXT driving the modulus gates directly cut the count in progress (16 became 8). A register loads P and EXT on
   DIVCLK, which adds one count of latency, and each cell reads its bit at its extra-cycle edge.

Leaking precharged node at ff and 125 °C
   With a 5 ns high phase of FIN, divide-by-3 became divide-by-2. Weak PMOS keepers (1 fin, 40 nm) hold the node.

No operating point at −40 °C
   At ff (−40 °C) Newton's operating point of the div deck ended in NaN on every node, as in every deck with
   latches when cold, so the row had no figure. The div deck now starts from 0 V with ``uic`` and ramps the
   supply over 100 ps before the input starts.

First count after power-up
   Started from 0 V with the extension on, the first count that let cells 2 and 3 count read 4 in place of 16.
   The bypassed cells were still running on to their start state, which takes a few counts after power-up. The
   bench holds the extension for two more counts before it first lets them count.

Step collapse at the bench's input inverters
   With the maximum step raised from 1 to 4 ps the run aborted at ff with "Timestep too small" at the kit
   inverters that feed the d2s, on nodes settled at a rail while the ideal clock held their gates exactly on the
   other rail. A sine source, the d2s fed straight from the source or through 2 kΩ, ``reltol=2e-3``, gear
   integration, ``itl4``, ``gmin``, ``rshunt`` and ``minbreak`` each failed the same way. ``chgtol=1e-16``, as
   in the loop's settling run, with the clock 10 mV inside the rails, runs at ff from 8.5 to 14.7 GHz.

Register setup at ss
   With all six bits changing 36 ps before DIVCLK at ss, EXT was loaded but the rising P bits were not, so 31
   counted 16; the window allows changes until 40 ps before DIVCLK. The register clock led DIVCLK by 31 ps at ss
   (13 ps at ff), since the 6-fin DIVCLK driver was slow into 15 fF, and the 1-fin master latch was slow to set.
   DIVCLK now has a 4 and 12-fin buffer straight from mod1, the register clock two 4-fin inverters, and the
   flip-flop's master pass gate, master inverter and clock inverter have 2 fins. At ss a change 28 ps before
   DIVCLK is loaded, and at ff a change 5 ps before DIVCLK is not.

Modulator and co-simulation
---------------------------

Nint ahead of X
   Nint went straight to the ratio map while X waited in the MASH register, so each integer crossing of the
   spread lost or gained one count. A register on Nint in the modulator's top fixed it, and the RTL bench's
   per-sample check catches it.

d_cosim output delay
   d_cosim has its own output delay of 1 ns besides the bridges', so the code reached the divider a nanosecond
   late. It is set to 20 ps.

Time-step collapse at bridge edges
   Runs aborted with "Timestep too small" at the first breakpoint after the harness's outputs changed.
   ``.option minbreak=1e-15`` fixed it.

Time reversal in the behavioural divider
   A divider that counted every ring edge inside d_cosim fell behind ngspice's time after rejected steps
   ("time reversal in Icarus Shim VPI"), by up to 18 ps. The settling run now replays the modulator's ratios from
   a d_state table and takes the divider's output from an oscillator at the ring's frequency over the ratio, so
   no ring edge is simulated and nothing leaves ngspice.

Three counts of 16 after reset
   With the harnesses built on ``mamvo_ctrl`` the first three DIVCLK edges after reset launch 16 rather than one,
   because the reset release passes a two-flop synchroniser. In the loop bench at tt (``signoff sim``, schematic)
   the ten transistor cycles then gave one sign error in 11 (−6.6 ps with +0.125 fC of charge) against none with
   the modulator-only harness, and the settling run 7.62 ps and 38.9 ppm against 6.16 ps and 42.4 ppm. This is
   open: the loop bench could start its counted cycles at the first modulated ratio.

Harness error with a clean exit
   A ``$fstrobe`` of a concatenation in the harness was refused by Icarus at run time ("only simple signals or
   constant expressions"), yet ngspice ran on with the logic idle and exited 0 with no ratio file. The harness
   now logs plain nets, and every bench that reads the ratio file fails when it is missing.

Control logic
-------------

First register write lost after reset
   The C library's first APB write after ``ctrl_init`` was dropped. The release of rst_n reaches the registers
   through the REF reset synchroniser two edges later, and the write's access edge came before that. ``ctrl_init``
   now runs two edges of each clock after the release, so both domains are out of reset when it returns.

Loss of lock flagged after the first slip
   With the ring held 0.2% and 0.1% slow after lock, the flag rose 3 REF cycles after the first cycle slip, and
   held 1% fast only at the second slip. The lock detector samples the DIVCLK count at REF's rising edge, where a
   locked DIVCLK edge lands, so the count cleared at lock sits on either side of it, and the synchroniser adds
   3 cycles. The count is now registered on REF's falling edge, where it holds still in lock, and loss of lock is
   flagged at ±1, which is half a cycle of phase error. The model library calls REF's falling edge on its own,
   and the logic bench's flag now rises 44 to 497 cycles before the first slip.

Register read after a deferred falling edge
   The model library's first version with falling edges evaluated together with the next edge left REF's
   falling edge unevaluated when an APB read followed, so the read returned a register's value from before that
   edge. A driver that ran the old and new libraries side by side found it. Every APB access now evaluates any
   pending falling edge first, and the two libraries then agreed on all 40.8 M calls of that driver.

Nearest band closer than one count
   At ff the stated ring's bands 60 and 61 lie 15.36 and 15.33 MHz from 3.2 GHz. Their counts differ from the
   target by the same 4, and the search keeps the faster band on a tie, while the bench's table picked band 61.
   The bench now takes bands within one count (3.9 MHz) of the least distance as equally near.

Logic layout
------------

Router CPU past the plan's budget
   The first whole run of the flow (core at 50%, placement density 0.60) took 32.6 CPU minutes, 24 of them in
   the detailed router, whose first two passes over 8,200 nets cost 16 minutes alone; the plan gives logic,
   flow and ffwander 10 together. A core at 40% with density 0.50 took the router 21 and 23 minutes in two runs
   of the same files, so the gain over 50% is lost in the spread between runs, and a core at 80% took a third
   more. Area-driven synthesis (``ABC_AREA``) gave more cells, 6,573 against 6,516, and a long repair at the
   floorplan, so we left it out. The budget stays unmet; 947 of the nets join a tie cell to a flip-flop's
   unused set or reset input.

Trial settings past the budget on a loaded machine
   Placement padding, signals on M2 to M5, M2 derated for the global router and ``-no_pin_access`` were to take
   the flow to about 21 CPU minutes, after 22.9 on a trial branch without the last. Two runs of ``make flow``
   with them (commit c0cea61, six other jobs sharing the machine's 8 cores) took 42.3 and 37.0 minutes and the
   layout fault 14.2 against 9, while the router's violations by pass were the trial's exactly. The same pass 0
   took 577 to 780 CPU s across runs, so the load moves these figures by a third; we have no run on a quiet
   machine, and both budgets stay open.

DIVCLK on REF's falling edge in the activity bench
   The activity bench's first DIVCLK edge came 100 ps after time zero, where REF falls, so DIVCLK's edges met
   the lock detector's falling-edge sample and lock was lost as soon as spreading began. DIVCLK now starts
   100 ps after REF's first rising edge, at 2.1 ns.

Loop
----

Step collapse with the kit's charges
   With the default ``chgtol`` of 10 fC the step collapsed at quiet kit inverters once it grew past a few ps.
   ``chgtol=1e-16`` keeps the step control stable and lets the settling run take steps up to 100 ps.

Operating point with d_osc
   The operating point never converged with d_osc in the circuit, so the settling run starts with ``uic`` from
   the preset filter voltages, and its first 0.2 ns power the blocks up.

Mean phase error dominated by the modulator
   Over 50 cycles the raw mean of the PFD's phase error read −17 ps with a standard deviation of 160 ps, which is
   the modulator's quantization moving the divider edges by whole VCO periods. The lock figure now takes out the
   offset that the counts themselves give, and the raw mean is printed beside it.

Pump dead for the first 200 ns of the settling run
   With ``uic`` and only the filter preset, the pump's amplifiers started from 0 V and took about 200 ns to bias
   up, so the loop ran open and the phase error swung to 1.5 ns. Then, with the operating point handed over as
   ``.ic`` but the supply left out, ``uic`` charged the capacitors to the supply as if it were at 0 V and put the
   up-source gate at 1.13 V. Every node of the front end's own operating point, the supply too, now goes into
   the ``.ic`` list, and the pump works from the first cycle.

No operating point for the whole core
   Newton failed on the whole core with EN low, since the pump's amplifiers have no operating point with the
   bias off, and ngspice's transient fallback ignores the ``.ic`` on the filter. The operating point is now taken
   with EN high, a first run hands its solution to the later runs as ``.nodeset`` hints (KLU refuses them on
   nodes that sources drive, which are left out), and a 40 ps low pulse on EN starts the ring.

Pump enabled before the reference
   The first DIVCLK edge comes before any reference edge and leaves DN high, so a pump enabled from the start
   would sink for a whole reference period. CPEN now rises 40 ps before the DIVCLK edge that the reference is
   aligned to.

Operating point at −40 °C
   At ff and −40 °C Newton's operating point of the front end ended in NaN on every node, from a cold guess and
   from .nodeset hints taken at 25 °C alike; the pump alone was enough to do it. Dynamic gmin stepping reaches
   the point once it may take more than the default 100 iterations, so the loop and core decks set ``itl1=2000``.

Trap at −40 °C
   At −40 °C trap collapsed the step at the first REF and FB edges, with the PFD and its drivers alone too,
   whatever the step bound or ``chgtol``, so the settling run took gear below 0 °C. At commit 28fac98 trap runs
   through at ff: two whole settling runs, the first run, 15 cycles with the preset 5 and 10 mV off either side,
   and 4 cycles with the reference moved by −252, ±50 and ±3 ps against the first FB edge; so does the whole
   settling run with ss devices at −40 °C. We did not find which change removed the collapse. The settling run
   now uses trap at every corner, which gives the same edges as gear within the spread of gear itself in a
   quarter fewer time points (notes on runs, CPU of the sign-off run). Should the collapse come back, ngspice
   honours ``option method=trap`` at a ``stop``: gear over the first three reference cycles and trap after it
   took 5% more Newton iterations than trap over the first 20 cycles at ff.

Settling run at ff past its CPU share
   With trap the loop bench at ff still takes about 15 CPU minutes against 12, scaled to the CI run. About 80%
   of the settling run's CPU is the evaluation of the FinFET model, so it follows the Newton iterations, and
   the step is set by the truncation error at ``trtol=1`` and ``chgtol=1e-16``, which the tt run uses too.
   Over the first 20 cycles at ff, gear took 36,274 iterations (11,359 time points, 3,000 of them rejected)
   and trap 27,025 (8,282 and 2,094). Trap with ``xmu=0.45`` or 0.3 took 26,953 and 27,223, and over the
   whole run ``xmu=0.45`` put its FB edges up to 0.43 ps from gear (median 0.20 ps) against 0.41 ps (median
   0.11 ps) with plain trap from the same start. ``itl4=40`` and ``newtrunc`` with trap, and ``maxord=3``
   with gear, left the iterations exactly as they were. None is kept.

``uic`` and the devices' internal nodes
   ``uic`` starts the OSDI devices' internal nodes at 0 V whatever the ``.ic`` on their terminals, so every
   device jolts at the first step. At ff the jolt collapsed the step. The settling run now solves its operating
   point with ``.ic`` on every node of the front end's own start, which keeps the internal nodes consistent.

PFD left half way
   The operating point leaves the PFD's latches at mid-rail with UP and DN both high. The first FB edge of the
   settling run went into resolving them and was lost, so the reference met the next one a whole cycle late and
   the loop slipped cycles. The front end's start run now gives REF and FB one edge together, which resets the
   PFD, and the settling run starts from that state.

Preset lost in the core
   With ``.nodeset`` hints from a run whose VCTRL sat elsewhere, Newton still failed on the whole core, and the
   transient fallback dropped the preset: the core ran at 0.237 V against 0.349 V, 15% slow at tt. The main run
   now holds every node at its ``.ic`` (the front end's from its own start at the preset), and the bench fails
   when VCTRL does not start at the preset.

Reference altered at a stop
   Changing the delay of the reference's pulse source at a ``stop`` collapsed the step before the new edge. The
   core's reference is a B-source whose start is a DC level that the run sets with ``alter`` once it has seen
   the DIVCLK edge it aligns to, so the start run is no longer simulated twice.

Looser step control in the settling run
   XSPICE cuts ``trtol`` to 1 in a deck with A devices, and ``set xtrtol`` gives it back. With 3 or 7 the
   settling run took a quarter fewer steps, but at tt it collapsed the step at a feedback edge 262 or 290 ns
   in (four runs, trap and gear alike), and ``rshunt`` or ``cshunt`` did not help. The edges move too: over
   the first 20 cycles at tt, 7 took 47% fewer Newton iterations but moved every REF edge by 0.07 to 0.92 ps
   and FB edges by up to 2.2 ps, and 3 moved FB edges by up to 0.41 ps. ``xtrtol`` takes whole numbers only
   (1.5 ran as 1). With 2 the whole loop bench at tt ran through, its settling run in 29% less CPU, with REF
   edges within 0.16 ps and FB edges within 0.35 ps of ``trtol`` 1. At ff, over the first 20 cycles, 2 took
   18% fewer Newton iterations, and every FB edge from the third on moved by 0.25 to 0.54 ps, where a step
   bound of 90 ps instead of 100 moves them by at most 0.22 ps and trap against gear by 0.33 ps. Over the
   whole run at ff, with the ideal codes, it took 49,345 time points against 62,381, and FB edges moved by up
   to 0.70 ps (median 0.27 ps). The whole bench at ff then ran through with lock_phase 13.47 ps, lock_freq
   45.7 ppm and agree_pct 7.28% against 13.72 ps, 46.0 ppm and 7.44% with 1, and so did ss. Edges that move
   by about as much as between two settings that both hold are no reason to refuse it, and the deck now sets 2.

Looser charge tolerance in the settling run
   With ``chgtol`` of 1e-15 and of 1e-14, the default, the settling run's step collapsed at the first REF
   edge at tt (2.10 and 1.83 ns in, 20-cycle runs from the tt run's start). 3e-16 ran through 20 cycles in
   24% fewer Newton iterations but moved REF edges by up to 0.21 ps and FB edges by up to 0.41 ps. 2e-16 on
   top of ``trtol`` 2 took 17% fewer iterations than ``trtol`` 2 alone over 20 cycles (FB edges within
   0.34 ps), but the whole run then collapsed the step at the reference's driver 526 ns in. The deck keeps
   1e-16.

Default ``trtol`` from an analog divider
   The plan's analog divider would give the settling run the simulator's default ``trtol`` of 7. With the
   XSPICE divider and ``xtrtol=7`` the REF edges, which pass only the ideal source and its bench driver,
   already moved by up to 0.92 ps over 20 cycles, so no divider at that ``trtol`` gives the same edges. We
   did not build the smooth analog divider again.

Ideal static codes in the front end's start
   With ideal sources in place of the bench drivers of the static codes, Newton's operating point of the
   front end's start failed at ff and −40 °C (transient operating point, timestep too small), and the test of
   the front end's start failed at ss and 125 °C too. The start keeps its drivers, and only the settling run,
   which starts from the start's node voltages, takes ideal sources.

FB falling on REF's falling ramp
   FB falls 14 ps after REF, since its clear waits for REF's crossing and three 1 ps gate delays, so each
   cycle has two falling edges near 2 ns. A second pulse source 13 ps ahead of REF's fall, clocking the clear,
   put both on one ramp but saved only 2.7% of the Newton iterations over 20 cycles at tt (19,956 against
   20,500), since its own corners add breakpoints. Not kept.

Settling run without A devices
   To keep the default ``trtol`` we replaced the divider's d_osc, d_state and bridges with analog parts: the
   ring's phase as the charge of a capacitor fed with ring_hz(VCTRL), a PWL table of the modulator's ratios
   against that phase, and a B-source FB that rises at each table edge and falls with REF. Alone, with a fixed
   VCTRL and a 1 ps step, its edges fell where the table puts them. In the settling deck at tt the step
   collapsed at the first FB edge, at the drivers' inner nodes, with trap and with gear: the edge starts between
   two time points with no breakpoint, and Newton runs away as at ff (the entry on step collapse at ff above).
   A tanh edge and a ramp in time did the same, and so did two kit inverters driven by a 1 GHz sine under a
   100 ps step bound; a pulse source's edge, which sets breakpoints, ran through. Stops before each edge, each
   of which sets a breakpoint, carried the first run through, but the settling run then collapsed at the
   twelfth edge (one stop 2 ps before each ramp) or right after one of its first stops (stops through each
   ramp), with trap at a ``trtol`` of 7 and of 1 and with gear at 1. The settling run keeps its XSPICE divider
   and ``trtol`` of 1.

Core's ring slower than its bench
   The first core run at tt read −6,861 ppm over its ten cycles, past the 0.5% of lock_core_frequency. Before
   the pump acted, the core's ring ran at 3.9523 GHz where the ring bench gave 3.9686 GHz at the same band (20)
   and VCTRL (0.3494 V). mamvo_core puts a ``cwire`` load on each of the eight phases, which the ring bench
   leaves out; with them added the ring bench's deck gives 3.9437 GHz, 0.63% slow. The ring bench's deck now
   carries the same phase loads, so that the band search and every fit see the core's own ring. Moving the
   loads into ``mamvo_ring`` instead, together with a reference started without its phase step, left the
   core's first run at tt with no operating point (the transient fallback's step collapsed), so the core keeps
   the loads on its own nets.

Preset off lock at ss
   With VCTRL preset 5 mV high the settling run at ss read 18.2 ps, against 0.80 ps at 5 mV low, and 10 mV high
   now misses both lock rows (24.3 ps, 101 ppm). The signed figures of the settling runs show why: the loop's
   own static error at ss is −9.4 ps (preset within 2 mV), and the frequency step that a preset error gives
   leaves a tail of about −1.5 ps per mV of preset after 220 cycles, since it decays with a time constant of
   about 190 ns (R1·C1 is 258 ns at ss). A high preset adds the tail to the static error, a low one cancels
   it (−16.8 and −2.2 ps at ±5 mV, −24.3 and +4.7 ps at ±10 mV). This comes from the settling runs, not from the model. The lock rows at
   ss hold only while calibration leaves VCTRL within about 6 mV of lock, less than half a band step.

Core's operating point lost at ss by a 6 µV move of the preset
   With the ring's start run reordered (band 0 first), the lock point at ss moved from 0.330064 to 0.330058 V,
   and the core bench's first run, the operating point at 125 °C, failed: dynamic gmin stepping, source stepping
   and the transient fallback all gave up (``Transient op failed``), so lock_count, lock_sign and
   lock_core_frequency had no figure at ss. The same deck at 0.330064 V found its point, so a change far below
   any figure's noise decides whether Newton reaches the whole core's point; we have not traced which node. We
   restored the start's order, which gives the old preset; the operating point itself is not yet made robust.

No operating point of the whole core at ff
   At ff Newton, gmin stepping, source stepping and the transient fallback all fail on the whole core, at
   −40 °C and at 25 °C, with trap and with gear, and with the front end held at its own state by ``.ic``. The
   front end alone reaches its point (``itl1``), so what remains is the ring, the phase buffers and the
   divider, whose own bench has no operating point at ff either. The core bench gives no figure at ff yet.
   A start from a supply ramp with ``uic``, as the divider's bench has, passed the core's second DIVCLK edge at
   ff once the bench drivers' ideal sources swung 10 mV inside the rails, the pump's internal nodes had
   ``rshunt`` and the reference's B-source had an ``.ic`` on its start level. The same start left the
   reference dead at ss (VCTRL fell from 0.332 to 0.217 V under DN alone), since KLU refuses an ``.ic`` on a
   node that a source drives, and it ran at about 40 CPU seconds a simulated ns at ff against 14 at tt. It was
   not kept.

No operating point of the whole core at tt with the redesigned ring
   With the gate-capacitor bank, whose off bits leave their channels floating, gmin stepping, source stepping
   and the transient fallback all fail on the whole core at tt, though they reach it at ss. None of these
   helped: ``gminsteps=0`` with ``trtol=1`` as in the ring's bench, ``rshunt`` of 1e12, 1e9 and 1e8 Ω, the
   eight phases held at 0 V by ``.ic`` with and without gmin stepping, ``gminfactor=3``, and ``gminfactor=2``
   with ``itl1=5000`` and no KLU. At 125 °C source stepping reaches the point with tt and with ff devices, so
   the core's first run now takes it there, and its solution seeds the ring and divider of the main run at the
   corner's temperature. At tt the core then counts and corrects right (129 ppm). At ff the main run's step
   still collapses at −40 °C, at the reference's bench driver, so ff has no figure yet.

Core at ff with doubled wire loads
   With cwire at 0.3 fF the core bench's main run at ff went on to 3.02 ns, against 1.36 ns at 0.15 fF, and then
   its step collapsed the same way, this time at the inner node of the bench driver of band bit 0 (xband0.mid)
   rather than the reference's. Both are drivers of ideal sources that hold still or switch rarely, so we take
   it for the same trouble of the whole core at −40 °C, not a fault of the driver. The core rows still have no
   figure at ff.

Step collapse at ff is Newton running away at a fast, lightly loaded node
   The node that ngspice names at a collapse is not the culprit. It names the first node of the netlist that
   failed its test, and the bench drivers come first, which is why ``xref`` and ``xband0.mid`` kept turning up.
   We traced the quad bench's collapse at 0.142 ns through each Newton iteration. The output of the dummy d2s
   carries only its wire load, and it swung from 0.79 to 0.39 V within one 2.5 ps step. At the next step
   Newton's first iterate put it at −1.09 V. The kit's BSIM-CMG has no voltage limiting, and with the drain
   junction forward-biased at −40 °C the iterates ran to 12 V, then 30 V, and on to a singular matrix.
   Native SPICE models predict their first iterate from their own history. The compiled model starts from
   the last iterate instead, so every retry with a smaller step began from the runaway and failed again,
   down to the minimum step.

   The step should have been cut during that swing. But with the default ``chgtol`` of 10 fC the truncation
   test cannot see the kit's charges, which are below 0.1 fC on such a node, and the step stayed at its bound.
   With ``chgtol=1e-16``, which the settling, pump and divider decks already use, the quad deck ran through
   at a 2.5 ps bound. The same option let the core's main run at ff get past the 0.21 ns point where it first
   collapsed (a short run of the main run's earlier netlist). Without the option, ``resume`` started the
   analysis over after each collapse, and the later collapses at 1.2 to 1.4 ns came from those restarts.

   In the quad deck ``chgtol=1e-16`` cost 35 to 46 CPU s for five periods after 0.5 ns at ff and tt, against
   20 to 23 at 200 steps a period, so the bench keeps 200 steps below 0 °C. At ff with 100 steps, trap with
   ``xmu=0.4``, gear, ``chgtol=1e-15``, ``newtrunc`` and the wire load on the bench drivers' inner nodes each
   collapsed again, and 125 and 150 steps collapsed in four of six runs. With each dummy d2s output loaded as
   a live one (an output buffer and 15 fF) the ff deck ran through at 100 steps in three runs of three, but
   100 steps read an output edge pair 0.18 ps off the 200-step figure at ff, so 200 steps stay there
   (notes on quadrature spacing, CPU).

   With the ring stage's 60-fin bias diodes the core's first run no longer reaches its operating point at ff
   and 125 °C (band 37, pump code 11). Newton, gmin and source stepping fail, and so does the transient
   fallback, with or without ``chgtol=1e-16`` and with its step set to 1 ps (``optran``), and so does the first
   run at 75 and 25 °C.

   A first run at ff from a supply ramp with uic at −40 °C does work (200 ps of ramp, ``rshunt=1e12`` and a
   start level on the reference's and the pump enable's timing nodes, about a CPU minute), and hands the main
   run a running ring. The main run with ``chgtol=1e-16`` then had no collapse, but at 67 CPU seconds a
   simulated ns against about 14 at tt; its 49 ns ran into the core bench's 40-minute limit in ``signoff sim``.
   With ``chgtol=1e-15`` a main run cut to two reference periods after its aligned edge went to 14.75 ns with no
   collapse, both counts 16 and the pump acting, at 35 CPU seconds a ns, so the whole run would take about 29
   CPU minutes. Either is past the plan's 12 minutes and near or past the bench's limit, so the bench stays as
   it was and the core rows have no figure at ff.

NaN at the first step with supply meters
   With the zero-volt supply meters in ``mamvo_core``, the core bench's first run at 125 °C reached its operating
   point by source stepping, but its first time step ended in NaN on every node ("Timestep too small" at
   0.2 fs). The meter of the d2s group alone was enough to cause it. The default sparse solver ran through, and
   so did KLU with ``pivrel=1e-2``, which ``loop_core.sp`` now sets; the first run then took 8 instead of 17 CPU
   seconds.

   With ``pivrel=1e-2`` the first run at ff and 125 °C now reaches its operating point too, which it did not
   with the 60-fin diodes before. The main run then collapses as before, "timestep too small" at 0.37 and
   0.56 ns near the reference's first edges (``signoff sim signoff/mamvo.toml core --corner ff``, 206 CPU s), so
   the core rows still have no figure at ff.

Noise bench's gain read off lock
   The ring's crossing_gain fits its quadratic to the last curve point below the crossing and the two above
   it. On the noise bench's five points, 0.1 V apart, with lock at 0.353 V at tt, that was 0.35, 0.45 and
   0.55 V, and the gain read 7.02 GHz/V where the curve's tangent at lock is 5.89, so the pump code was 12 for
   14. The nine points of the loop, core and power benches, 50 mV apart at tt, had the crossing in the lower
   interval of their trio at tt and ss. The lock point now fits the search's mid-window point and one 50 mV either side, and
   takes the tangent at the preset; rj_ps at tt moved from 3.36 to 3.26 ps.

Coarser step in the core's main run
   The main run steps at its 2 ps bound: 99.8% of its 24,462 time points at tt, none rejected, 3.8 Newton
   iterations a point, and 90% of its CPU in ngspice's device load. The default ``chgtol`` hides the kit's
   charges from the truncation test, so the bound alone sets the step and the edges' accuracy. We ran the
   main run's deck by hand to 8 ns at tt (band 24, preset 0.34817 V, code 14). With a 2.5 ps bound it took a
   fifth fewer points at 4.3 iterations each, but the second DIVCLK edge, the one the reference is aligned to,
   came 0.67 ps early and the divider input's edges before it up to 1.84 ps off. With 3 ps the step collapsed
   at 4.33 ns. The bound stays at 2 ps.

Ideal sources on the core's static codes
   The band and pump codes and the low inputs never switch in the core's runs, so we drove them with ideal
   sources in place of their 13 drivers, 52 of the deck's 1,039 FinFETs (hand run of the main run's deck to
   8 ns at tt). The evaluation took 2% less time but the iterations rose by 1.3%, and the aligned DIVCLK edge
   moved by 0.40 ps, the divider input's edges by up to 0.54 ps, drifting by 0.01 to 0.02 ps a VCO period.
   The drivers hold the pins through their own impedance and off the rails by their leakage (51 and 32 µV in
   the first run at 125 °C); we take the drift to come from the ring's bank, which the band pins set. Not kept.

Shorter count before the aligned edge
   The count from the first DIVCLK edge to the aligned one is not counted, so we held EXT0 high over the first
   edge (the divider loads 8 there in place of the reset's 16) and let it go 20 ps after it, as the modulator's
   codes change. The aligned edge came at 4.40 ns against 6.42 ns, the reference's edges from it matched within
   5 fs and VCTRL at that edge within 5 µV, but the first two counted DIVCLK edges came 0.87 and 1.44 ps late
   and the divider input's 1.62 ps late after 47 VCO periods (hand run of the main run's deck to 16.4 ns at
   tt). The ring's period is still falling by about 0.04 ps a ns between 3.5 and 6.4 ns, so a ring 2 ns
   younger at the aligned edge runs slower through the counted cycles. Not kept.

Model
-----

Lock point read off the pump's ripple
   VCTRL sampled at each REF edge read the lock point 1.6 mV low at N = 16 with LSB dither, a 0.1% frequency
   error, because a DN pulse that starts before the REF edge has already pulled C2 down when it is sampled. The
   lock point for Kvco is now the mean of C1's voltage, which carries no ripple.

Spread trend read as a spur
   The spread case gave a −1.9 dBc peak at tt. A quadratic taken out of each 20 µs window cannot follow the
   phase of a triangular frequency profile through its turning point, and the residue leaks into narrow lobes.
   The ring's phase is now taken against the ideal spread carrier, whose place in its period is found from the
   counts themselves.

Straight-line temperature coefficient
   A slope through the −40 and 125 °C runs, anchored at the corner's own run, read band 63 at 125 °C 0.7% fast
   at tt, since the ring's period is curved in temperature. Where the corner lies between the two ends the fit
   now passes through all three.

BLAS threads counted as bench time
   numpy's BLAS started worker threads for the fits, which spin while idle and counted 11% of the model's CPU
   time. The bench script now asks for one BLAS thread.

Spur row under the modulator's quantization floor
   At tt no window of the spur runs holds a narrow peak above its floor except at X = 1 (−51.5 dBc) and M/2
   (−40.7 dBc); the floor itself reaches −44 dBc in a 50 kHz bin near 10 to 15 MHz, 0.2 rad rms of phase. The
   modified third stage feeds back e3[n−1] + e3[n−2], so its quantization reaches the output through
   (1 − z^−1)²(1 − z^−1 − z^−2), shaped to second order rather than third. The same model with a standard
   MASH 1-1-1 at X = M/4 + 1 reads 14 dB lower at 10 MHz, and the loop's single pole above crossover
   (21.6 MHz) passes the difference. The spur figure is then the detection bound, −28.8 dBc. The floor
   matches the modulator's quantization through the closed loop within 0.5 dB, and three filters (a larger
   C2, a lower crossover, both) gained at most 2.2 dB while each missed a bandwidth or margin row at ss, so the
   row stays unmet. The runs notes, section Spur row, hold the figures and what the row would need.

Weak peak reported under the detection bound
   At X = 1 the spur run reported a −51.5 dBc peak in its window at 8.24 ms while its floor elsewhere reached
   −44 dBc, so a spur up to −29 dBc in another bin could have gone unseen. The figure of a run is now never below its highest
   floor plus the threshold, whether or not a weaker peak was found.

Model started from the asked step, not the run's own
   The first comparison of the loop bench's settling run with the model read 6.77% at ss and 7.25% at tt
   (``signoff sim``, schematic settling run against the model). At ss the largest gap lay at cycle 0, where the
   model began 252 ps (one VCO period) before REF and the settling run 269 ps. The bench asks for one VCO period
   at the reference source, but the PFD sees REF later by the driver's delay and half of the source's 20 ps
   edge. The model now starts from the settling run's own first FB to REF gap, and the gap is still taken as a
   share of one VCO period. The loop bench then reads 2.49% at ss (cycle 28) and 3.72% at tt (cycle 6).

Static phase error left out of the model
   At ff the loop bench reads 7.79% (``signoff sim``, schematic settling run against the model), its largest gap
   at cycle 85, against 3.72% at tt with its largest gap at cycle 6. From cycle 60 on the settling run lies 12 to
   20 ps below the model, which is the run's own static phase error of −16.2 ps at ff. The model's pump holds the
   DC currents alone, with no reset charge or dead zone, so its loop settles to zero. This is open. A charge run
   at two offsets, as the model bench takes, would give the reset charge at the cost of one more short transient.

Quadrature
----------

Quadrature over its limit at ff
   The quad bench reads 3.11 ps at ff against 3 ps (``signoff sim``, schematic, 30 seeds, worst of the four edge
   pairs), with 2.81 ps at tt and 2.52 ps at ss. The ring gives 0.80 to 0.85 ps sigma at ff against the plan's
   0.45 ps and the two output paths 0.34 to 0.55 ps against 0.62 ps, and runs with one device of stage 1 at three
   sigma trace two thirds of the ring's variance to each stage's two 30-fin bias diodes, whose offsets move the
   whole stage's header or floor. A trial copy of the stage with 120-fin diodes and a quarter of their resistors
   read 2.32 ps at ff (ring 0.55 ps) and 2.21 ps at tt, where the ring locked one band slower, and one with 60-fin
   diodes and half their resistors read 2.52 ps at ff. We took the 60-fin diodes: every bias voltage stays where
   it was, and the ring costs about 0.17 mW more. In the CI run of 739948d the quad bench reads 2.37, 2.25 and
   2.52 ps at tt, ss and ff, the ring bench's cover moved by under 0.2%, and random jitter fell to 3.36, 3.83
   and 2.84 ps, since the bias resistors' noise was the largest part of the ring's.

Noise
-----

Kicks during the ring's start
   The first kick transient kicked from period 3 on and fitted the edges with one period and a polynomial
   background. Its steps differed from those taken against a run without kicks by up to 0.1 ps at tt, since the
   period still settled by 1.5 ps over the first eight periods and each free step absorbed the background that
   the polynomial could not follow. Kicks now start at period 8, and the fit's steps agree with the reference
   run's within 5 fs.

Kicks spread evenly on a ring off its planned frequency
   The first plan spread each node's kicks evenly over a period of the planned 4.0 GHz, but the ring ran at 4.01
   to 4.02 GHz, so its phase slipped by half a percent a period and the 16 kicks on OUTP fell in eight pairs of
   like phase. They missed the sensitivity's peaks at OUTP's edges, which are 0.15 of a period wide, and the
   inverters' white coefficient moved by a factor of two between two runs at tt. A short start run now gives the
   ring's phase and period, and the kicks crowd within 0.08 of a period around the edges.

Bias nodes read from short tails
   The bias nodes (PHEAD, NFLOOR, PDIODE, NDIODE) recover with time constants of one to two periods, and PDIODE and
   NDIODE through a second, faster pole. With 4.5 quiet periods or fewer after a slow kick, a one-exponential tail
   missed the steps of kicks left twelve periods to settle by up to 12% (tt), and the fitted step moved by up to
   25% with the order of the background polynomial, which a slow step resembles. Fast kicks in the tail made it
   worse (20%), and so did an opposite kick three periods later. Each bias node now gets one kick with seven quiet
   periods, which reads the four steps within 8%, and PDIODE and NDIODE keep their own kicks: the DC transfer of the resistor network to PHEAD and
   NFLOOR missed their kicks' ratio by up to 22%, since the running ring loads those nodes through its switching
   gate capacitance.

Uniform noise from trrandom type 1
   The first cross-check read 0.79 ps of accumulated jitter over ten periods against 1.34 ps from the white
   coefficients (tt). trrandom's type 1 is uniform between the two limits, with a third of the variance of the
   gaussian we meant; a test of the source alone read a variance of 0.338. The sources now use type 2, whose
   variance reads 0.98. With type 2 and 400 periods the cross-check reads 1.45 ± 0.12 ps against an estimate of
   1.31 ps (tt, schematic); 120 periods had given a spread too wide to judge.

Unseeded trrandom under ``set rndseed``
   Two runs of a trrandom source with ``set rndseed`` in the control section gave different values, so the
   cross-check could not be repeated. ``.option seed`` in the netlist repeats them; the cross-check's sources
   carry it.

PFD's reset loop at mid-rail in the noise operating point
   With REF and FB low and nodesets of the reset state, .noise's operating point settled the PFD's reset loop at
   mid-rail (u_q 0.365 V, rst 0.35 V at tt), so the latches carried 20 to 50 mV rms of noise and the PFD read
   6.7 ps an edge. Other input states, nodesets from the transient and solver options failed to converge or
   found the same point at ff. A 1 kH inductor from the reset node to ground now breaks the loop at DC and opens
   above 10 kHz, and with REF and FB high Newton finds both latches set in a few iterations at every corner.

One noise analysis a node
   A .noise for each node of the paths (21 in the PFD, 51 in the output path and divider) took 39 and 100 CPU
   seconds at tt, and writing every vector of the transients made an 83 MB file. A behavioural source now sums
   each path's node voltages over their slopes, so one .noise gives the path's timing with the nodes'
   correlations in it, and the transients write only the nodes that can lie on a path.

Source stepping alone for the output path's noise point
   The output path and divider's noise deck solves its operating point once for each of its two noise analyses,
   and at tt Newton's direct attempt used up its 2,000 iterations (itl1) before dynamic gmin stepping found the
   point: 10.6 CPU s for the point alone. With ``gminsteps=0`` as well as ``noopiter``, which the quad deck uses
   to go straight to source stepping, the point was not found (``DC solution failed``) after 117 CPU s, and 133
   with ``gminsteps=0`` alone. ``noopiter`` alone goes straight to gmin stepping, which found the point in 3.7 CPU
   s with every node voltage within 16 uV of the old point's; the deck now has it.

Bench measurements
------------------

Per-run CPU counting other runs
   Each simulation's CPU line in a bench's log was the growth of the bench's children's CPU over that run. A bench
   keeps two simulators going at once, so a line also counted every other run that ended meanwhile: the model
   bench's band-63 run at ff read 41.1 CPU s in the CI run of 28fac98 and 132.5 s in that of a627aa7, though both
   took the same 2,493 time points, and the second line held three other runs. We read it as the machine's speed
   moving. Each run now takes its own CPU from the operating system when it ends (wait4), with a test in which a
   short run overlaps a busy one's end. The bench's total line was right all along.
