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
   whatever the step bound or ``chgtol``. Gear runs through them, and the settling run uses it at every corner.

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
   in (four runs, trap and gear alike), and ``rshunt`` or ``cshunt`` did not help. It stays at 1.

Core's ring slower than its bench
   The first core run at tt read −6,861 ppm over its ten cycles, past the 0.5% of lock_core_frequency. Before
   the pump acted, the core's ring ran at 3.9523 GHz where the ring bench gave 3.9686 GHz at the same band (20)
   and VCTRL (0.3494 V). mamvo_core puts a ``cwire`` load on each of the eight phases, which the ring bench
   leaves out; with them added the ring bench's deck gives 3.9437 GHz, 0.63% slow. The ring's bench and the
   core must carry the same phase loads, so that the band search and the loop's fit see the core's own ring.

Preset off lock at ss
   With VCTRL preset 5 mV high the settling run at ss read 18.2 ps, against 0.80 ps at 5 mV low, and 10 mV high
   now misses both lock rows (24.3 ps, 101 ppm). The signed figures of the settling runs show why: the loop's
   own static error at ss is −9.4 ps (preset within 2 mV), and the frequency step that a preset error gives
   leaves a tail of about −1.5 ps per mV of preset after 220 cycles, since it decays with a time constant of
   about 190 ns (R1·C1 is 258 ns at ss). A high preset adds the tail to the static error, a low one cancels
   it (−16.8 and −2.2 ps at ±5 mV, −24.3 and +4.7 ps at ±10 mV). This comes from the settling runs, not from the model. The lock rows at
   ss hold only while calibration leaves VCTRL within about 6 mV of lock, less than half a band step.

No operating point of the whole core at ff
   At ff Newton, gmin stepping, source stepping and the transient fallback all fail on the whole core, at
   −40 °C and at 25 °C, with trap and with gear, and with the front end held at its own state by ``.ic``. The
   front end alone reaches its point (``itl1``), so what remains is the ring, the phase buffers and the
   divider, whose own bench has no operating point at ff either. The core bench gives no figure at ff yet.
