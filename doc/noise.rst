Random jitter estimate
======================

The noise bench (``bench/mode_noise.py``, mode ``noise``) estimates the random jitter of CLK_IP from 10 kHz to
125 MHz at 4.0 GHz in integer mode (N = 16, modulator held). ngspice has no periodic noise analysis and its
devices are silent in transient, so every figure is an estimate from simulated sensitivities and device noise,
taken on the schematic at the corner that signoff gives.

Lock point
----------

The bench finds the lock band, VCTRL and the ring's gain at 4.0 GHz with the loop's lock point (notes on runs,
Lock point and the core's CPU): the band search, 50 mV either side of mid window and a run at the preset, the
gain the tangent there. It sets the pump code by the trim rule at N = 16. The pump's current at that code and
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
output buffer into 15 fF. Their transient first stops 12.5 periods after the latest time of the first DIVCLK
edge (3.775 ns), past the measured edge at tt and ff (3.49 and 3.47 ns), and runs to the whole count of 16 only
if that edge is not in it; up to the shorter stop both take the same steps.

The integral runs over 400 log-spaced offsets, and twice as many move the figure by far under 1%
(``tests/test_mode_noise.py``). The bench writes the phase-noise table (L(f) of each source and the total in
dBc/Hz) to ``phase_noise.txt`` in its run folder, and ``make plots`` draws ``doc/plots/phase_noise_tt.png``
from the tt run.

Ring
----

The ring's noise (``bench/ringnoise.py``) comes from its impulse sensitivity and its devices' noise, on a copy of
the loaded ring whose stage 0 brings its inner nodes out as ports.

- A short start run gives the ring's period and phase at the lock band and VCTRL.
- One transient then kicks stage 0's nodes with small charges, 42 to 46 kicks planned on the ring's own phase and
  crowded near OUTP's edges: OUTP, SOURCE_P, DEGEN_P, SOURCE_UP, the bank nodes of bits that are on, and one split
  kick on each bias node (PHEAD, NFLOOR, PDIODE, NDIODE) followed by quiet periods. A least-squares fit of the
  edge times gives each kick's lasting step, and h = step/charge in s/C.
- The four stages are equal in lock, so a node of stage k takes stage 0's function delayed by k·T/8, and the N
  half takes the P half's shifted by T/2. At tt, kicks on PH0N and PH1P matched the shifted functions within 2 to
  6%, and 0.25, 0.5 and 1 fC gave the same sensitivity.
- One .noise run, on the default solver, takes each device's drain current noise at 20 bias points of the period
  from the transient's terminal voltages; resistors add 4kT/R. A device acts through h(drain) − h(source).
- Each group's white part is the cycle average of h²·S_i and its flicker part the square of the cycle average of
  h·√S_i, which give the free-running S_tau above.

The cross-check runs outside the bench: one transient of 400 periods with seeded gaussian trrandom sources, sized
from the white part of .noise and scaled up 100 times in power, stands in for the device noise, and its ten-period
timing growth is set against the estimate (variance = white·t/2). At tt it read 1.14 ps against 0.98 ps
estimated (``make noise-check-tt``, 60-fin diodes); the bias nodes' kicks read about 8% low against kicks left
twelve periods to settle, which leaves the estimate about 17% low in power for those nodes.

Figures
-------

Figures of the noise bench in the CI run of 28fac98, on the schematic with the ring stage's 60-fin bias diodes
and the lock point's three points about mid window (notes on runs, Lock point and the core's CPU). The ring's own
noise comes from the ring's kicks and .noise in the same run. The row's limit is the specification's 5 ps, and
each share is of the total variance.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Figure
     - tt
     - ss
     - ff
   * - rj_ps, total
     - 3.26
     - 3.68
     - 2.85
   * - ring (ps, share %)
     - 2.91, 79.4
     - 3.26, 78.7
     - 2.59, 82.5
   * - pump and bias (ps, share %)
     - 0.51, 2.4
     - 0.70, 3.7
     - 0.42, 2.2
   * - R1 (ps, share %)
     - 1.38, 17.8
     - 1.51, 16.8
     - 1.11, 15.2
   * - PFD and divider (ps, share %)
     - 0.20, 0.37
     - 0.35, 0.91
     - 0.13, 0.20
   * - d2s and output buffer (ps)
     - 0.008
     - 0.014
     - 0.005
   * - PFD edge, UPB less DN (fs)
     - 666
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
     - 24, 5.87, 14
     - 14, 5.60, 19
     - 36, 5.55, 12
   * - reset overlap (ps)
     - 47.5
     - 63.2
     - 36.1
   * - bench CPU (s)
     - 252
     - 231
     - 318

The ring's share stands above the plan's 2 ps at every corner, and the total keeps 1.3 to 2.2 ps of margin.
With the stage's earlier 30-fin diodes and twice their resistors the bench read 4.08, 4.57 and 3.86 ps
(``signoff sim``), the ring 3.84, 4.12 and 3.55 ps: the bias resistors' thermal noise on PHEAD and NFLOOR was
the largest part of the ring's, and it falls with the resistance.

The bench's CPU reads 231 to 318 s a corner against the plan's 240 s, on a machine that other jobs shared. The
lock point takes 65 to 117 s, the ring's kicks 97 to 126 s, and the pump, PFD, divider and output runs the rest.

The CI run of 739948d took the gain from a five-point curve, the tangent of the quadratic through the last point
below the crossing and the two above it: at tt 0.35, 0.45 and 0.55 V for a lock at 0.353 V, which read the gain
19% high (design failures, Loop). It read 3.36, 3.83 and 2.84 ps, with gains of 7.02, 6.50 and 4.97 GHz/V and
codes 12, 16 and 13; the three points about mid window read the gain at 5.87, 5.60 and 5.55 GHz/V, and the
estimate moved by 0.10, 0.15 and 0.01 ps. The bench calls the ring's noise without its seeded trrandom
cross-check, so it prints no check figures; ``make noise-check-tt`` runs the check (notes on runs, Long runs).

.. image:: plots/phase_noise_tt.png

