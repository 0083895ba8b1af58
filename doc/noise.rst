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
PSD. Its whole integral is the edge's variance. The PFD's timing is UP's path (REF to UPB) less DN's (FB to DN),
since the pump's charge follows their difference. The divider's path runs from its d2s through the first cell's
toggle, the second cell's modulus latch and the DIVCLK driver, and the output path through the I d2s and the
output buffer into 15 fF.

The integral runs over 400 log-spaced offsets, and twice as many move the figure by far under 1%
(``tests/test_mode_noise.py``). The bench writes the phase-noise table (L(f) of each source and the total in
dBc/Hz) to ``phase_noise.txt`` in its run folder, and ``make plots`` draws ``doc/plots/phase_noise_tt.png``
from the tt run.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure
     - tt
     - ss
     - ff
     - Note
   * - pump and bias (ps)
     - 0.59
     - 0.79
     - 
     - 
   * - R1 (ps)
     - 1.23
     - 1.78
     - 
     - 
   * - PFD and divider (ps)
     - 0.20
     - 0.35
     - 
     - 
   * - d2s and output buffer (ps)
     - 0.008
     - 0.014
     - 
     - 
   * - PFD edge (fs)
     - 675
     - 1098
     - 
     - UPB less DN
   * - divider edge (fs)
     - 204
     - 333
     - 
     - 
   * - output edge (fs)
     - 32
     - 58
     - 
     - 

These are the loop side's sources from the bench's own runs on the schematic, with a stand-in ring whose noise
was left out of the figures above.
