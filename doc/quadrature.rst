Quadrature spacing
==================

CLK_I and CLK_Q come from phases 0 and 2 of the four-stage ring, each through a d2s and an output buffer. The
I to Q spacing error is (t_Q − t_I) − T/4 at the outputs' mid-supply crossings. Without mismatch it is set by
equal phase loads: every phase drives one d2s as INP and one as INN, with dummies where the core has no user.
With mismatch it is set by one stage's delay spread and by the two output paths.

Bench
-----

The quad bench (``bench/mode_quad.py``, mode ``quad``) runs, at each corner:

- the ring with every phase loaded as in ``mamvo_core``: the I, Q, divider and dummy d2s, the core's wire loads
  on the phases and d2s outputs, the I and Q output buffers, and 15 fF on each of CLK_IP, CLK_IN, CLK_QP and
  CLK_QN. The divider's d2s drives 15 fF in place of the divider's first cell, whose cells are not in the bench;
- the band and VCTRL at which this ring runs at 4.0 GHz, from the ring's own band search and one tuning run at
  the corner, untrimmed;
- one run with mismatch off, printed as ``quad.spacing_nominal_ps``, then 30 runs with fixed seeds;
- in each seeded run, a threshold offset (``delvtrand``) for every device of the four stages, eight d2s and four
  output buffers, each instance drawn on its own from a normal of sigma sigvt_1fin/√(nfin·m), 15 mV for one fin;
- 10 periods after 0.5 ns, at 100 time steps a period. A run whose step collapses runs again at 200.

Each of the four edge pairs (rising and falling edges of the P outputs and of the N outputs) gets its own
|mean| + 3σ over the seeds, and ``quad.spacing_3sigma_ps`` is the worst of the four. The bench also prints the
spread of the ring alone, from the crossings of PH0P − PH0N against PH2P − PH2N, and of the two output paths.

Results
-------

Figures of the quad bench in the CI run of 739948d (schematic with estimated wire loads, 30 seeds). The mean and
sigma are those of the edge pair that sets the figure; the ring's and the paths' sigmas are printed beside them.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14

   * - Figure
     - tt
     - ss
     - ff
   * - band, VCTRL (V)
     - 24, 0.3541
     - 14, 0.3357
     - 36, 0.3661
   * - frequency (GHz)
     - 4.007
     - 4.001
     - 4.005
   * - spacing_nominal_ps, mismatch off
     - 0.023
     - 0.026
     - 0.020
   * - spacing_3sigma_ps (limit 3 ps)
     - 2.37
     - 2.25
     - 2.52
   * - edge pair that sets it
     - N falling
     - N falling
     - N rising
   * - mean, sigma (ps)
     - 0.19, 0.73
     - 0.19, 0.69
     - 0.06, 0.82
   * - ring's sigma (ps)
     - 0.60
     - 0.54
     - 0.65
   * - I and Q paths' sigma (ps)
     - 0.42
     - 0.42
     - 0.52
   * - CPU (min)
     - 6.2
     - 4.7
     - 12.4

The ring's sigma is over the plan's 0.45 ps at every corner, and the paths' stay near their 0.44 ps each, so
the row holds by the plan's margin of 0.7 ps on 2.3. The ring's share was larger with 30-fin bias diodes: ff
read 3.11 ps with a ring sigma of 0.85 ps, and each stage's two diodes carried about two thirds of the ring's
variance, since a diode's offset moves the whole stage's header or floor. Doubling the diodes and halving their
resistors keeps every bias voltage and brought ff to 2.52 ps, for about 0.17 mW more in the ring (design
failures, Quadrature).

At ff every seed's run collapses its step at 100 steps a period and runs again at 200, which doubles the CPU
there; the notes on runs keep the CPU of each corner.
