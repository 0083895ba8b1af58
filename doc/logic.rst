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
     - lock and loss of lock from REF minus DIVCLK edges, DIVCLK's count taken on REF's falling edge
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
running count reaches +1 or −1.

The DIVCLK count is taken on REF's falling edge. A locked DIVCLK edge lands within a few VCO periods of REF's
rising edge, since the modulator moves it by about ±2 VCO periods (0.6 ns at 3.2 GHz), and half a REF period is
2 ns. So in lock every REF cycle holds exactly one DIVCLK edge between two falling edges, and the running count
stays at zero. A count of ±1 means that a DIVCLK edge has crossed REF's falling edge, which is half a cycle of
phase error. The flag therefore rises before the first cycle slip, and no slip goes unflagged. The falling-edge
register, the two-flop synchroniser and the registered flag add a few REF cycles, which the half cycle of phase
covers at any drift the bench poses.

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
- The lock detector takes a four-bit Gray count of DIVCLK edges into a register on REF's falling edge, and then
  through a two-flop synchroniser. That register samples an asynchronous count, so it keeps the synchroniser
  behind it. The path from it to the synchroniser's first flop is a half-cycle path of 2 ns.

After reset the DIVCLK side runs on the registers' reset words, with the modulator at N = 16 until the
synchronised reset is released two edges later.

Logic bench
-----------

The logic bench (``bench/mode_logic.py``, mode ``logic``) checks the control logic in closed loop. It drives the
loop model through the same Verilated library as the model bench, so the band search, trim, lock detector,
modulator and spread that act are the RTL itself, and it checks each case itself. It prints
``logic.reset_unknown`` from the Icarus reset test, ``logic.failures`` (failed checks over all cases) and
``logic.cases`` (cases run to the end), with one verdict line a case on stderr.

The bench has no corner and reads no other bench's output, so its rings are stated in the bench and shaped like
the plan. Band b has the period (1/f0 + b·(1/f63 − 1/f0)/63)/g(VCTRL), where g is linear over the control window
and spans 30% of f, which is 3 GHz/V at 4 GHz. At tt band 0 runs at 6.1 GHz and band 63 at 2.5 GHz at the 0.50
tap, and the whole ring is 1.25 times slower at ss and faster at ff. The pump unit is 1 µA at tt and follows
VDD/Rb, with up and down equal. VDD, rscale and cscale come from the corners of the limits file, and the filter
from the built netlist of ``mamvo_lf``. The bench stops if a stated ring misses 3.2 to 4.8 GHz at the 0.50 tap or
has a step above 3.5%.

.. list-table::
   :header-rows: 1
   :widths: 10 12 22 22 34

   * - Corner
     - VDD
     - Band 0 at the 0.50 tap
     - Band 63 at the 0.50 tap
     - Largest step
   * - tt
     - 0.70 V
     - 6.10 GHz
     - 2.50 GHz
     - 2.3%, at band 0
   * - ss
     - 0.665 V
     - 4.88 GHz
     - 2.00 GHz
     - 2.3%
   * - ff
     - 0.735 V
     - 7.63 GHz
     - 3.13 GHz
     - 2.3%

The expected band comes from an exhaustive table of the model's 64 bands at the 0.50 tap. The search compares
counts, and one count is 3.9 MHz of the ring, so bands whose distances to the target differ by less than that are
taken as equally near. The expected pump code is ICP0·(N/16)·K0·0.7 V/(Kvco·VDD), with Kvco the model's gain
between the 0.41 and 0.59 taps of that band. A cycle slip is a DIVCLK edge that lands a whole REF period or more
from its partner, paired over the 200 edges before the ring is held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 38 28

   * - Case
     - Runs
     - Passes when
     - Result (model with the stated rings)
   * - 1
     - cold start at 3.2, 4.0 and 4.8 GHz at tt, ss and ff, spreading on
     - the table's band, code within one step of the model's, lock, the ring's phase falls by the spread
       triangle's area within 10% over the first 8,000 cycles, no loss of lock over 10^6 cycles
     - pass, 9 runs. At ff and 3.2 GHz the search keeps band 60, and band 61 lies 0.03 MHz nearer, inside one
       count.
   * - 2
     - target 0.9 of a step faster and slower than the band nearest 4.0 GHz, each corner
     - the nearer band is kept
     - pass, 6 runs
   * - 3
     - 0.9 times the slowest band's 0.41-tap frequency and 1.1 times the fastest band's 0.59-tap frequency, with
       the ratio kept within 9 to 25
     - error code 2 within 11,596 cycles, the error state's outputs, and no unknown output bit in Icarus
     - pass at tt slow, ss fast and ff slow. The other three targets fall inside the cover once the ratio is
       kept within 9 to 25, so they are not posed.
   * - 4
     - ring stopped 400 cycles into a count window of the search and of the trim, tt
     - error code 1 within 1,100 cycles of the stop
     - pass, 861 cycles in both
   * - 5
     - a ring of 10% span (about 1 GHz/V), each corner
     - error code 3
     - pass, model codes 81 to 87
   * - 6
     - ring held 1% fast, 0.2% and 0.1% slow, its frequency no longer following VCTRL, 3,000 cycles after lock
       at 4.0 GHz, tt
     - flag within 2,000 cycles at 1%, and at every drift no later than the first slip, which also leaves no
       slip unflagged
     - pass. The flag rose 49, 223 and 444 cycles after the hold, and the first slips came 93, 471 and 941
       cycles after it.
   * - 7
     - reset for 16 cycles in the third trial of the search, then a new start
     - reset values under reset, then the clean run's band and code and lock
     - pass
   * - 8
     - every register written with four patterns and read back, read-only registers written, reserved addresses
     - the written bits, the reset values, reserved addresses read 0 and disturb nothing
     - pass, 49 reads

In the run of ``signoff sim signoff/mamvo.toml logic`` the bench printed ``logic.failures`` = 0, ``logic.cases`` =
8 and ``logic.reset_unknown`` = 0, in 14.5 CPU seconds (1.1 of them in Icarus). In case 6 the flag rose at half a
cycle of phase error, 44, 248 and 497 cycles before the first slip at 1% fast, 0.2% and 0.1% slow. The nine cold
starts raised no flag in their 10^6 locked cycles with spreading on.

While the detector sampled DIVCLK's count on REF's rising edge and flagged at ±2, case 6 failed three times. The
flag rose 3 cycles after the first slip at 0.2% and 0.1% slow, and only at the second slip at 1% fast (see the
design failures, section Control logic).

Builds and tests
----------------

- ``make lint`` runs ``verilator --lint-only -Wall`` over the whole of ``rtl/``.
- ``make test-rtl`` runs the Icarus reset test (``tests/rtl/mamvo_ctrl_reset_tb.sv``) and the modulator's bench
  in both simulators. The logic bench prints the reset test's count as ``logic.reset_unknown``.
- ``tests/rtl/mamvo_ctrl_error_tb.sv`` runs a calibration in Icarus around a behavioural ring of the stated bands
  and counts unknown output bits in the error state; the logic bench runs it for each target outside the cover.
- ``tests/test_logic_bench.py`` feeds each of the bench's checks good and known-bad records.
- ``make model-lib`` builds ``build/model/libmamvo_ctrl.so``, the Verilated ``mamvo_ctrl`` with the C interface
  in ``model/ctrl_lib.cpp``, for the model's ctypes calls. ``tests/test_ctrl_lib.py`` checks it.
- ``bench/cosim/`` holds the Icarus harnesses of ``mamvo_ctrl`` that the loop and core benches use: one for
  ngspice d_cosim and one that writes the ratio sequence.
