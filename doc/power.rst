Power
=====

Mamvo draws its power from one 0.7 V supply. Inside ``mamvo_core`` each block group sits on its own rail, fed from
the core's VDD through a zero-volt source, so that a transient reads every group's current:

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Meter
     - Group
     - Blocks
   * - ``vring``
     - ring
     - the four stages of ``mamvo_ring`` with their capacitor banks and starving bias
   * - ``vd2s``
     - phase converters
     - the eight ``mamvo_d2s``: I, Q, divider and dummies
   * - ``vobuf``
     - output buffers
     - the four ``mamvo_obuf`` and the 15 fF that each output drives
   * - ``vdiv``
     - divider
     - ``mamvo_div``: the four 2/3 cells, extension gates, ratio register and DIVCLK driver with its 15 fF
   * - ``vfront``
     - front end
     - ``mamvo_pfd``, ``mamvo_bias``, ``mamvo_cp`` and the ladder of ``mamvo_lf``

The bench deck meters the core's VDD pin as well (``vcore``), apart from the bench drivers, which share the
deck's supply and are not counted. The groups must add up to the pin within 0.1%, so a device left on no meter
fails the bench, and every meter must read a positive mean, so a meter turned round fails it too. The logic is
not on transistors: its share is the Total row of OpenSTA's ``report_power`` for the routed ``mamvo_ctrl`` at the
4.0 GHz operating point with activity from a simulation, which ``make flow`` writes to
``build/flow/logic_power.rpt``.

Bench
-----

The power bench (``bench/mode_power.py``, mode ``power``) runs at tt only, since the specification sets the row
at the typical corner. It reads the logic's report first and fails, naming the file and ``make flow``, when the
report is missing or its Total row cannot be read, so no total is printed without the logic's share. It then
starts the whole core on transistors in lock as the core bench does:

- the lock band, preset VCTRL and pump code from the bench's own ring and pump runs at the corner;
- the first run at 125 °C for the ring's and divider's state, the front end's own start at the preset, and the
  main run from the second DIVCLK edge after reset, with the reference one VCO period late;
- the modulator and spread profile in d_cosim, at N = 15.875 (3.97 GHz);
- the main run stops at the fifth rising DIVCLK edge after the aligned one, so the window is exactly five
  counted reference cycles, 20.0 ns at lock.

Each group's mean power is VDD times its current integrated over the window (trapezoidal, ends interpolated) and
divided by the window's length. ``power.total_mw`` is the core's pin plus the logic.

Spreading
~~~~~~~~~

The sequencer starts the triangular profile only after lock (bias wait, bypassed calibration, 16 lock windows,
about 1,300 cycles), and the profile's step must be divided while spreading is still off. No transistor run is
that long. With spreading on, the co-simulation harness therefore takes the logic through this start on a 2 fs
clock of its own, with REF and DIVCLK the same edges, in the first 3 ps of the run, while the code it drives
stays at the reset ratio. It hands the logic over to DIVCLK at a low level, and the profile then lowers the word
from the first DIVCLK edge on. The RTL is unchanged. The ratio file logs the word that the profile hands the
modulator at every edge, and the bench fails unless the word lies below the unspread word and falls by 20 or 21
LSB (83,886 over 4,000 cycles) in every counted cycle. Over five cycles the integer ratios alone do not show the
spread, since 105 LSB of 2^20 rarely moves a carry of the modulator.

Results
-------

Figures of the power bench in the CI run of 28fac98 (``bash .ci/run`` on a clean clone; schematic with estimated
wire loads, cwire 0.15 fF, spreading on, band 24, pump code 14). The word fell by 21 LSB in each of the five
counted cycles. The logic's share is the Total row of the flow's power report in the same run (the routed
block, not a schematic).

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Group
     - tt (mW)
     - Plan's budget (mW)
     - Figure
   * - ring
     - 1.293
     - 4
     - ``power.ring_mw``
   * - phase converters
     - 0.091
     - none of its own
     - ``power.d2s_mw``
   * - output buffers
     - 0.152
     - 4
     - ``power.output_buffer_mw``
   * - divider
     - 0.020
     - 1.5
     - ``power.divider_mw``
   * - PFD, pump, bias and filter
     - 0.129
     - 0.5
     - ``power.front_mw``
   * - logic (routed, activity from its gate-level run)
     - 0.692
     - 2
     - ``power.logic_mw``
   * - total
     - 2.378
     - 12 (limit 20)
     - ``power.total_mw``

The whole block draws 2.38 mW against the 20 mW limit and the plan's 12. The ring takes over half of it and the
logic, whose flip-flops and clock tree take most of its share, nearly a third. The output buffers drive only
the 15 fF of the next stage and wire, so they take 0.15 mW against the plan's 4.

With the wire load doubled (cwire 0.3 fF, ``signoff sim signoff/mamvo.toml power --corner tt --at
cwire=0.3e-15`` on commit d158873 with the logic's report of the flow run of e503c85) the total read 2.38 mW:
ring 1.289, phase converters 0.098, output buffers 0.154, divider 0.026 and front end 0.131 mW.

The bench took 671 CPU seconds in the CI run, of which 578 for the first and main runs and 89 for the lock
point, against the plan's 6 minutes; the run shared the machine with other jobs. The main run cannot take a coarser step: with a 4 ps limit in place of the core bench's 2 ps its
step collapsed right after the reset.

The supply meters do not move the core bench. ``signoff sim signoff/mamvo.toml core --corner tt`` after the change
gave 0 count errors in 10, 0 sign errors in 11 and 2320.9 ppm, against 0, 0 and 2313.6 ppm in the CI run of
739948d, at 15.2 CPU seconds a simulated ns.

Not run
-------

- The slow and fast corners, which the row does not have, and the crossed corners.
