Control logic
=============

``rtl/mamvo_ctrl.sv`` holds the control logic of the PLL in synthesisable SystemVerilog, one module a file. The
register block, the sequencer, the band search, the trim and the lock detector run on REF. The modulator and the
spread profile run on DIVCLK, so that each new ratio is retimed by the edge that ends the previous count.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Module
     - Clock
     - Function
   * - ``mamvo_regs``
     - REF
     - APB registers (see the register table)
   * - ``mamvo_seq``
     - REF
     - sequencer states and error codes
   * - ``mamvo_bandcal``
     - REF
     - binary search over BAND at the 0.50 tap, then one count on the neighbouring band
   * - ``mamvo_bwtrim``
     - REF
     - counts at the 0.41 and 0.59 taps, pump code from the gain
   * - ``mamvo_count``
     - both
     - DIVCLK cycles over 1,024 REF cycles, with the settling wait and the time-out
   * - ``mamvo_lockdet``
     - both
     - lock and loss of lock from REF minus DIVCLK edges
   * - ``mamvo_ssc``
     - DIVCLK
     - triangular downspread of the division word
   * - ``mamvo_modulator``
     - DIVCLK
     - modified MASH 1-1-1 (``mamvo_mash``) and ratio map (``mamvo_ratio_map``)
   * - ``mamvo_cross``, ``mamvo_sync``, ``mamvo_reset_sync``
     - both
     - toggle handshake, two-flop synchroniser, reset synchroniser
   * - ``mamvo_divide``
     - either
     - restoring division, one bit a cycle, for the trim and the spread step

Sequencer
---------

Setting start runs the sequence below. Clearing start returns to idle from any state.

.. list-table::
   :header-rows: 1
   :widths: 8 12 80

   * - Code
     - State
     - What happens
   * - 0
     - idle
     - EN and CPEN low, VCTRL forced to the 0.50 tap. The modulator runs on the NINT and FRAC words.
   * - 1
     - bias
     - EN high for 256 REF cycles (1 µs) while the bias and ring start. The modulator is held at N = 16.
   * - 2
     - band
     - Binary search over BAND from code 32 down to bit 0. A trial that counts at or above the target keeps its
       bit, since a higher code is slower. One more count on the band on the other side of the target follows,
       and the nearer of the two is kept, the faster on a tie.
   * - 3
     - trim
     - Counts at the 0.41 and 0.59 taps, then ICP = round(ICP0·(N/16)·D0/(count_high − count_low)).
   * - 4
     - pump
     - FORCE released and CPEN high. The modulator runs on the NINT and FRAC words again.
   * - 5
     - lock
     - Waits for lock, at most 100 windows of 64 REF cycles.
   * - 6
     - spread
     - Spreading starts if the spread bit is set.
   * - 7
     - watch
     - Locked operation. A loss of lock sets the sticky lol flag, and the detector looks for lock again.
   * - 8
     - error
     - CPEN low and VCTRL forced to the 0.50 tap, EN still high. A status clear returns to idle, and then
       to a new calibration if start is still set.

Each count waits 160 REF cycles before its window opens. FORCE ties C1's node to a ladder tap whose source
resistance is at most 1.5 kΩ·rscale, so with rscale and cscale at 1.2 the time constant is 1.8 kΩ·33.6 pF =
60.5 ns, and 160 cycles (640 ns) cover 10.6 of them. The wait precedes every count, so it also follows each
change of FSEL or BAND. FORCE stays on from reset until the pump comes on.

A calibration takes about 11,000 REF cycles (44 µs), made of the bias wait, seven counts for the band and two
for the trim at about 1,190 cycles each, and the division. The calibration tests of the Verilated library,
with a behavioural ring, reach the pump-on state after 44.0 µs.

Error codes
-----------

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Code
     - Cause
   * - 0
     - no error
   * - 1
     - A count window did not return its count within 1,100 REF cycles of opening, so DIVCLK has stopped.
   * - 2
     - The target count lies outside the final band's counts at the 0.41 and 0.59 taps, so the band cannot
       reach the target.
   * - 3
     - ICP saturates: the trimmed code would pass 63 or fall below 1, or the two tap counts are equal. Not
       raised under the pump override.
   * - 4
     - Lock was not declared within 100 windows of 64 REF cycles after the pump came on.

Lock detector
-------------

The detector counts REF edges minus DIVCLK edges. Lock is declared after 16 windows in a row of 64 REF cycles,
each holding 63 to 65 DIVCLK edges, and the running count then starts from zero. Loss of lock is flagged when the
running count reaches +2 or −2. The modulator moves a DIVCLK edge by at most a few VCO periods, so a locked loop
keeps the running count within ±1.

Spread
------

The spread profile subtracts an offset from the word Nint·2^20 + X. The offset rises from zero to the depth over
the half period and falls back over the next, stepped once a DIVCLK cycle. The step depth/half is kept as a
quotient and a remainder, so the offset after k cycles is floor(depth·k/half) exactly and each leg ends on the
depth or on zero. The word crosses Nint freely, since the modulator delays Nint by one cycle as X is delayed in
the MASH, and no count is lost at the crossing.

Clock crossings
---------------

- ``rst_n`` asserts at once in both domains and is released through a two-flop synchroniser in each.
- The words for DIVCLK (Nint, X, dither, s1[0], hold, spread enable, depth and half period) cross in one toggle
  handshake. The REF side holds the word still from its request until the acknowledge returns, and then sends
  the next, so DIVCLK follows the registers a few cycles behind. With DIVCLK stopped the words stay as they were.
- A count raises a window level for 1,024 REF cycles. The DIVCLK side counts its cycles while the synchronised
  level is high, holds the count when it falls and answers with a toggle, on which REF takes the held count.
  Both edges of the level pass the same synchroniser, so the window on DIVCLK lasts 1,024 REF cycles within one
  DIVCLK cycle. A DIVCLK that stops in a window and starts again later returns a stale count before the next
  window closes, and REF drops it.
- The lock detector reads a four-bit Gray count of DIVCLK edges through a two-flop synchroniser.

After reset the DIVCLK side runs on the registers' reset words, with the modulator at N = 16 until the
synchronised reset is released two edges later.

Builds and tests
----------------

- ``make lint`` runs ``verilator --lint-only -Wall`` over the whole of ``rtl/``.
- ``make test-rtl`` runs the Icarus reset test (``tests/rtl/mamvo_ctrl_reset_tb.sv``) and the modulator's bench
  in both simulators. The logic bench prints the reset test's count as ``logic.reset_unknown``.
- ``make model-lib`` builds ``build/model/libmamvo_ctrl.so``, the Verilated ``mamvo_ctrl`` with the C interface
  in ``model/ctrl_lib.cpp``, for the model's ctypes calls. ``tests/test_ctrl_lib.py`` checks it.
- ``bench/cosim/`` holds the Icarus harnesses of ``mamvo_ctrl`` that the loop and core benches use: one for
  ngspice d_cosim and one that writes the ratio sequence.
