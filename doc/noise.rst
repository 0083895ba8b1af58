Random jitter estimate
======================

The noise bench (``bench/mode_noise.py``, mode ``noise``) estimates the random jitter of CLK_IP from 10 kHz to
125 MHz at 4.0 GHz in integer mode (N = 16, modulator held). ngspice has no periodic noise analysis and its
devices are silent in transient, so every figure is an estimate from simulated sensitivities and device noise,
taken on the schematic at the corner that signoff gives.

Lock point
----------

The bench finds the lock band, VCTRL and the ring's gain at 4.0 GHz with the loop bench's band search and tuning
runs (five curve points), and sets the pump code by the trim rule at N = 16. The pump's current at that code and
VCTRL comes from the PFD and pump bench's DC sweep. The loop is the model's open-loop gain
G = Icp·Kvco·Z(s)/(N·s) with the half-cycle sampling delay and the filter at the corner.

Sources
-------

In timing units the divider is unity, so each source reaches the output through one of three transfers.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - Source
     - Taken from
     - To the output
   * - ring
     - the ring's own noise groups, S_tau = (white + flicker/f)/(2πf)^2, from the ring's kicks and .noise
     - 1/(1 + G)
   * - pump and bias
     - .noise of bias and pump with both sources on and VCTRL held at lock, current into VCTRL; gated by the
       reset overlap (duty d = width·fref), Σ |d·sinc(k·d)|^2 S(|f + k·fref|)
     - G/(Icp·fref·(1 + G))
   * - R1
     - 4kT·R1 at the corner's temperature, C1/(C1 + C2) through the pole of R1 with C1 and C2 in series
     - Kvco/(s·f0) and 1/(1 + G)
   * - PFD and divider
     - rms timing of one edge, white at fref
     - G/(1 + G)
   * - d2s and output buffer
     - rms timing of one edge, white at f0
     - unfiltered

The overlap's width is DN's pulse in a transient of PFD and pump at lock with FB 100 ps after REF, in which UP
is already on. Gating scales white noise by d and slow (flicker) noise by d^2.

An edge's timing comes from its path. A short transient gives the slope of every node that crosses mid-supply
between the path's input edge and its output. A behavioural source then sums each node's voltage over its slope
with the sign that moves the crossing, and one .noise of that source at a held state gives the path's timing
PSD. Its whole integral is the edge's variance, since a node that the circuit refreshes every cycle gathers its
kT/C at low frequency in a held state. The PFD's timing is UP's path (REF to UPB) less DN's (FB to DN), since
the pump's charge follows their difference. Its held state has REF and FB high and both latches set, with the
reset node tied to ground at DC through 1 kH, which opens above 10 kHz; without it Newton settles the reset loop
at mid-rail. The divider's path runs from its d2s through the first cell's
toggle, the second cell's modulus latch and the DIVCLK driver, and the output path through the I d2s and the
output buffer into 15 fF.

The integral runs over 400 log-spaced offsets, and twice as many move the figure by far under 1%
(``tests/test_mode_noise.py``). The bench writes the phase-noise table (L(f) of each source and the total in
dBc/Hz) to ``phase_noise.txt`` in its run folder, and ``make plots`` draws ``doc/plots/phase_noise_tt.png``
from the tt run.

Figures
-------

Figures of ``signoff sim signoff/mamvo.toml noise`` at each corner, on the schematic. The ring's own noise comes
from the ring's kicks and .noise in the same run. The row's limit is the specification's 5 ps.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Figure
     - tt
     - ss
     - ff
   * - rj_ps, total
     - 4.08
     - 4.57
     - 3.86
   * - ring (ps, share %)
     - 3.84, 88.7
     - 4.12, 81.2
     - 3.55, 84.7
   * - pump and bias (ps, share %)
     - 0.59, 2.1
     - 0.79, 3.0
     - 0.48, 1.5
   * - R1 (ps, share %)
     - 1.23, 9.0
     - 1.78, 15.2
     - 1.43, 13.7
   * - PFD and divider (ps, share %)
     - 0.20, 0.25
     - 0.35, 0.58
     - 0.12, 0.10
   * - d2s and output buffer (ps)
     - 0.008
     - 0.014
     - 0.005
   * - PFD edge, UPB less DN (fs)
     - 667
     - 1082
     - 437
   * - divider edge (fs)
     - 204
     - 333
     - 131
   * - output edge (fs)
     - 32
     - 58
     - 18
   * - lock: band, Kvco (GHz/V), code
     - 23, 5.30, 16
     - 14, 6.59, 16
     - 36, 6.92, 9
   * - reset overlap (ps)
     - 47.6
     - 63.2
     - 36.1
   * - bench CPU (s)
     - 280, 207
     - 249
     - 311

The bench's CPU reads 207 to 311 s a corner against the plan's 240 s, and two runs at tt gave 280 and 207 s
with the machine's load. The lock point (band search, five curve points, the pump's DC sweep) takes 76 to
155 s, the ring's kicks 83 to 124 s, and the pump, PFD, divider and output runs 29 to 58 s. The bench calls the ring's noise without its seeded trrandom cross-check, so it prints
no check figures.

.. image:: plots/phase_noise_tt.png

