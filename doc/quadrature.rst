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
- the band and VCTRL at which this ring runs at 4.0 GHz, from the ring bench's runs at the corner, untrimmed:
  its start run, the bands next to 4.0 GHz at mid window and one tuning run;
- one run with mismatch off from the ring's held start, printed as ``quad.spacing_nominal_ps``, then 30 runs with
  fixed seeds, each started from the nominal run's last point, a crossing of phase 0, with its own bias shift
  (CPU, Warm starts; Seed operating points and aligned starts);
- in each seeded run, a threshold offset (``delvtrand``) for every device of the four stages, eight d2s and four
  output buffers, each instance drawn on its own from a normal of sigma sigvt_1fin/√(nfin·m), 15 mV for one fin;
- 5 periods at 100 time steps a period, after 0.6 ns in the nominal run and after 0.1 ns in a seed's. A run whose
  step collapses runs again at 200, and runs below 0 °C start at 200.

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


CPU
---

The plan gives the bench 6 CPU minutes a corner. In the CI run of 58a5cb0 it took 8.8, 6.7 and 12.9 at tt, ss
and ff with ten periods after 0.5 ns, every run at ff at 200 steps a period. The bench now measures five
periods after 0.6 ns, and in the CI run of 28fac98, on two cores of a machine that other jobs shared, it took
8.5, 7.4 and 12.2: the lock point 97 s at tt, the nominal run 14 s and each seed 12 to 14 s. Its seeds now start
warm (Warm starts and the band search, below).

Five periods against ten
~~~~~~~~~~~~~~~~~~~~~~~~

We ran mismatch off and seeds 1009, 2017 and 3001 at tt (100 and 200 steps a period) and mismatch off and seeds
1009 and 2017 at ff (200 and 400 steps), each for ten periods after 0.5 ns, and read five periods from the same
waves after other skips. The run up to the end of the shorter window is the same run, since the step is bound by
the period and not by the stop time: the bench's own runs at tt below read every edge of mismatch off and of seeds
2017 and 3001 within 0.001 ps of these windows. The table gives, for each seed, the largest gap over the four
output edge pairs and the ring's two edges. The numerical noise is the gap between the two step counts over ten
periods.

.. list-table::
   :header-rows: 1
   :widths: 22 14 22 20 22

   * - Corner, seed
     - Steps
     - Five after 0.6 ns against ten (ps)
     - Numerical noise of ten (ps)
     - First against last five of ten (ps)
   * - tt, mismatch off
     - 100, 200
     - 0.013, 0.014
     - 0.008
     - 0.024, 0.023
   * - tt, 1009
     - 200
     - 0.012
     - no figure: collapsed at 100
     - 0.021
   * - tt, 2017
     - 100, 200
     - 0.016, 0.012
     - 0.017
     - 0.026, 0.023
   * - tt, 3001
     - 100, 200
     - 0.023, 0.016
     - 0.017
     - 0.023, 0.024
   * - ff, mismatch off
     - 200, 400
     - 0.012, 0.012
     - 0.002
     - 0.022, 0.021
   * - ff, 1009
     - 200, 400
     - 0.010, 0.010
     - 0.005
     - 0.018, 0.018
   * - ff, 2017
     - 200, 400
     - 0.011, 0.009
     - 0.004
     - 0.018, 0.018

At tt five periods after 0.6 ns stay within 0.023 ps of ten, about the 0.008 to 0.017 ps that the step count
moves ten. At ff they stay within 0.012 ps, two to five times the 0.002 to 0.005 ps between 200 and 400 steps.
The gap is what is left of the start. The bias is still settling, so a seed's edge pairs read on average
0.002 to 0.006 ps higher over five periods, and the ten-period figure carries the same residue: its first and
last five periods differ by 0.018 to 0.026 ps. Earlier windows read further off. Five periods after 0.5 ns read
up to 0.026 ps from ten at tt and 0.022 at ff, after 0.4 ns 0.041 and 0.035, and after 0.3 ns 0.105 and 0.081.
The ring's start therefore allows no shorter skip than 0.5 ns, and 0.6 ns costs 0.1 ns more a run.

Figures with five periods
~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/mamvo.toml quad`` at each corner on commit e79156c, whose bench later commits change only in
comments (schematic with estimated wire loads, 30 seeds), one corner at a time. The row holds at every corner, and
every spacing figure is within 0.015 ps of the CI run's in Results, which are rounded to hundredths there. At ff
the P rising pair now sets the figure, 0.008 ps above the N rising pair that set it in CI. The bench gives no
``quad.phase_step_sigma_ps`` yet, since the phase select is not built, so the phase_step row has no figure and each
run ends non-zero.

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
     - 4.005
     - 3.999
     - 4.004
   * - spacing_nominal_ps, mismatch off
     - 0.031
     - 0.038
     - 0.023
   * - spacing_3sigma_ps (limit 3 ps)
     - 2.37
     - 2.26
     - 2.51
   * - edge pair that sets it
     - N falling
     - N falling
     - P rising (N rising 2.50)
   * - mean, sigma (ps)
     - 0.20, 0.72
     - 0.20, 0.69
     - 0.07, 0.82
   * - ring's sigma (ps)
     - 0.60
     - 0.54
     - 0.66
   * - I and Q paths' sigma (ps)
     - 0.42
     - 0.42
     - 0.52
   * - cpu_s
     - 469.4
     - 418.8
     - 713.9

Where the CPU goes, in CPU seconds, from each run's log:

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14

   * - Part
     - tt
     - ss
     - ff
   * - band and VCTRL: ring start run, six search runs, one tuning run
     - 102.0
     - 75.7
     - 129.9
   * - runs through at their first step count (mismatch off and 30 seeds)
     - 239.9, 25 runs at 100 steps
     - 343.3, 31 runs at 100 steps
     - 583.9, 31 runs at 200 steps
   * - collapsed runs at 100 steps, up to the collapse
     - 30.6, 6 runs
     - none
     - none
   * - their reruns at 200 steps
     - 97.2
     - none
     - none
   * - cpu_s
     - 469.4
     - 418.8
     - 713.9

A run of 2.145 ns took 9.6 CPU s on average at 100 steps at tt, 11.1 at ss, and 16.2 and 18.8 at 200 steps at tt
and ff. At tt seeds 1009, 9001, 10007, 18013, 20011 and 29009 collapsed at 100 steps, after 2.0 to 8.9 CPU s each,
and cost 128 CPU s with their reruns. The machine was shared while these ran, and runs of the same length and step
took 7.4 to 14.8 CPU s at tt, and ss took 418.8 CPU s with five periods against 402 in the CI run with ten.

Against the bench as it was, on the same machine: we ran commit 77b6b11 (ten periods after 0.5 ns) at tt right
after the ff run above. It read 2.365 ps, mean 0.185 and sigma 0.727 ps, ring 0.602 and paths 0.417 ps, with
cpu_s 625.8: 94.0 for the band and VCTRL, 14.6 CPU s for a run at 100 steps on average, and the same six seeds
collapsing. Five periods read the figure 0.004 ps higher and its mean 0.011 ps higher, for 25% less CPU in the
bench and 34% less in a run.

The budget is still missed at every corner here. What is left is the band and VCTRL preparation (a fifth to a
quarter of the bench) and the step at ff. At 200 steps a run costs 1.5 to 1.7 times one at 100. The collapse
is Newton running away at a dummy d2s output, which carries its wire load alone and swings rail to rail within
one 2.5 ps step (design failures, Loop). We tried loading each dummy output as a live one, with an output buffer
and 15 fF, in the ff deck outside the bench. At 100 steps mismatch off and seeds 1009 and 2017 ran through in
11.8 to 14.5 CPU s, where all three collapse unloaded. At 200 steps the load moved no edge pair of mismatch off
by more than 0.001 ps, but 100 steps read the P rising pair 0.198 ps against 0.014 ps at 200. At ff the step
count is set by accuracy as well as by the collapse, so loading the dummies, a change of mamvo_core that the
bench would follow, would not by itself let ff run at 100 steps.

Warm starts and the band search
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two changes took 15 to 32% off the bench's CPU in our runs, with the same band and VCTRL at every corner:

- Each seed starts from the nominal run's last point, at 2.145 ns, instead of the ring's held start. The nominal
  run writes every node's voltage there, and a seed's run starts from them with EN high and the seed's offsets in
  its devices. Its window opens at the first edges after 0.1 ns, so a seed runs 1.645 ns against 2.145.
- The lock point runs only the bands next to 4.0 GHz. The binary search keeps the slowest band at or above the
  target and then the nearer of it and the next slower band, and a higher code is slower, so those two bands
  alone decide. The start run's period bounds, scaled to mid window, place the target between two codes, and
  each run narrows the bracket until it holds two neighbours. Every run is the binary search's own run of its
  band, so the band's frequency and VCTRL come out the same: two runs at every corner against six, 3.45 to
  3.49 ns of ring time against 10.26 to 10.88. This search is now the ring bench's band search, which every
  bench uses (notes on runs, CPU of the sign-off run).

Each stage's four bias nodes (the two diodes and the filtered header and floor gates) run a few mV above their
DC level, and a seed's diode offsets move that level by a few mV more, which settles with a time constant near
0.2 ns. A seed that started from the nominal bias would carry that settling into its window, so each bias node
starts at its nominal value plus the seed's own DC shift: the difference between the held start's operating
points with and without the seed's offsets. That costs one more ngspice run a seed, stopped at its operating
point. Seed 8009 at tt, 400 steps a period, against its settled spacing (five periods after 1.9 ns of a held
start):

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Start
     - Window opens
     - Gap of the six edge pairs from settled (ps)
   * - held, as the bench was
     - after 0.6 ns
     - +0.011 to +0.028
   * - warm, nominal bias
     - after 0.1 ns
     - −0.012 to −0.053
   * - warm, the seed's own bias shift
     - after 0.1 ns
     - −0.001 to −0.004

The operating point now goes straight to source stepping (``noopiter``): Newton's direct attempt failed in every
run before, after 100 iterations at tt. The nominal run's edge pairs moved by at most 0.00002 ps with it.
Loading and expanding the kit and the netlist takes 0.03 CPU s of a run by ngspice's own accounting, so several
seeds in one ngspice process would save next to nothing, and each seed keeps its own run.

``signoff sim signoff/mamvo.toml quad`` at each corner, before on commit 28fac98 and after on commit 930980e
(schematic with estimated wire loads, 30 seeds), on two cores that also ran our other runs:

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - band, VCTRL (V)
     - 24, 0.3535
     - 24, 0.3535
     - 14, 0.3357
     - 14, 0.3357
     - 36, 0.3656
     - 36, 0.3656
   * - spacing_nominal_ps
     - 0.0378
     - 0.0378
     - 0.0375
     - 0.0375
     - 0.0239
     - 0.0239
   * - spacing_3sigma_ps
     - 2.397
     - 2.329
     - 2.261
     - 2.219
     - 2.511
     - 2.491
   * - edge pair that sets it
     - P rising
     - P rising
     - N falling
     - N falling
     - P rising
     - P rising
   * - mean, sigma (ps)
     - 0.105, 0.764
     - 0.073, 0.752
     - 0.197, 0.688
     - 0.174, 0.682
     - 0.065, 0.816
     - 0.051, 0.813
   * - ring's sigma, paths' sigma (ps)
     - 0.605, 0.431
     - 0.600, 0.426
     - 0.541, 0.424
     - 0.538, 0.426
     - 0.656, 0.519
     - 0.655, 0.517
   * - largest change of a seed's edge pair (ps)
     -
     - 0.261
     -
     - 0.084
     -
     - 0.036
   * - cpu_s
     - 456.0
     - 312.1
     - 420.6
     - 357.4
     - 782.9
     - 593.1

Where the CPU goes after, in CPU seconds from each run's log:

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 14

   * - Part
     - tt
     - ss
     - ff
   * - ring's start run
     - 25.0
     - 20.8
     - 45.0
   * - two band runs and the tuning run
     - 29.4
     - 27.2
     - 34.5
   * - nominal run
     - 11.9
     - 12.3
     - 14.1
   * - 31 operating points
     - 7.4
     - 9.5
     - 24.2
   * - 30 seeds of 1.645 ns
     - 238.6
     - 287.6
     - 475.4, 200 steps
   * - cpu_s
     - 312.1
     - 357.4
     - 593.1

Before, the band and VCTRL took 80.5, 71.8 and 135.9 CPU s and the seeds 362.9, 334.1 and 626.1 (at tt two of
them collapsed at 100 steps and ran again at 200; none collapsed after). The same start run read 24.0 to 29.3 CPU
s at tt from one run to the next, so the simulated time is the measure: 23% less for the seeds and 37 to 39%
less for the band and VCTRL.

``spacing_3sigma_ps`` reads 0.020 to 0.068 ps lower, and its mean and sigma with it. The held start leaves a seed's
error about 1 to 3% high after 0.6 ns, while the bias settles, and the warm start does not. We ran every seed of the
run at tt again from its own warm start at 400 steps a period. Against those runs the bench before read the output
edge pairs 0.010 to 0.031 ps high on average (least-squares slope 1.011 to 1.013) and the bench after within 0.007
ps (slope 0.980 to 0.997). At 400 steps the figure reads 2.351 ps (mean 0.080, sigma 0.757), against 2.397 before
and 2.329 after.

The largest change of a seed at tt is 100 steps' error, not the start. Seed 23003's N falling pair reads 1.147 ps
before and 0.886 ps after, and 1.059 and 1.030 ps from the same two starts at 400 steps: 100 steps put it 0.088 ps
high in one run and 0.144 ps low in the other. From the same warm starts, 100 steps read the seeds' output edge
pairs 0.018 to 0.038 ps rms from 400 steps, at most 0.144 ps, and the ring's within 0.006 ps rms. The 0.03 ps that
the notes on five periods against ten and the bench's comments give for two or three seeds understates single seeds.
At ff, at 200 steps, no seed's edge pair moved by more than 0.036 ps, and the mean changes of 0.008 to 0.022 ps are
the held start's settling.

The plan's 6 CPU minutes a corner are now met at tt and, narrowly, at ss, and missed at ff by about 4 minutes.
At ff the seeds at 200 steps a period take four fifths of the bench, the start run of the ring bench 45 s, and
the operating points 0.8 s each against 0.2 to 0.3 s at tt and ss. From the warm starts of the run at ff, 200
steps read the first five seeds within 0.010 ps of 400 steps on every edge pair, and 150 steps collapsed in five
of the first ten, so the step rule below 0 °C stays.

Seed operating points and aligned starts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff the bench costs nearly twice what it costs at tt because its runs take 200 steps a period against 100.
No run collapsed at any corner in the CI run of a627aa7 or in ours, and none ran longer than at tt. ngspice's
own account of seed 1009 at ff (a hand run of the bench's deck) gives 1,330 time points, none rejected, 3.6
Newton iterations a point and the device load 91% of the analysis. Two cuts take what the step leaves:

- A seed's operating point starts Newton from the nominal point's node voltages (``.nodeset``), with no
  ``noopiter``. The nominal point, the nominal run and the seeds' runs still go straight to source stepping. The
  30 points took 3.0 CPU s against 22.3 at ff, and 2.2 against 7.4 at tt. Against the same point at reltol 1e-6
  (seed 1009, ff), the hinted point was within 0.06 mV and source stepping's within 0.13 mV. No seed's edge
  pair at ff moved by more than 0.004 ps.
- The nominal run goes on from 2.145 ns to phase 0's next crossing of mid-rail (2.247 ns at ff, 2.239 at tt),
  and the seeds start there. Before, one edge pair's first edge fell just before 0.1 ns at every corner, so the
  runs used up to 1.638 of their 1.645 ns. Now the ring's edges fall at 0 and T/2 and the output edges follow
  within 35 ps. The six pairs' first edges after 0.1 ns then come 20 to 180 ps after it. A seed's run ends after
  the last pair's fifth period, stretched by 3%, plus 15 ps: at 1.5775 ns at ff and 1.585 ns at tt, 4.1 and
  3.6% shorter. The slowest seed at ff (7001, 3.90 GHz) kept 23 ps in hand. The nominal run's window ends
  before 2.145 ns, so its figures stay the same.

The new start moves the seeds by less than 0.005 ps. At 400 steps a period, seeds 15013 and 23003 at tt and
19001 at ff read every edge pair within that from both starts. At the bench's own step the same pairs moved by
up to 0.20 ps at tt and 0.024 ps at ff, which is the step's own error falling differently from another start:

- Over all 30 seeds at tt the changes are 0.025 to 0.054 ps rms per output edge pair. That is √2 times the
  0.018 to 0.038 ps rms by which 100 steps miss 400 (above).
- Seed 15013's P rising pair reads 1.469 ps at 400 steps from either start. At 100 steps it reads 1.382 from
  the old start and 1.583 from the new one.

The figure moved from 2.329 to 2.375 ps at tt, about the 400-step reference of 2.351 ps, and from 2.491 to 2.493
ps at ff. At ss one run of commit ed54feb read 2.233 ps against 2.219 in the CI run of a627aa7, whose quad bench
is that of 5cf166e. Its edge pairs moved by up to 0.11 ps (0.013 to 0.033 ps rms), its seeds' runs took 1.5925 ns,
and the slowest seed kept 38 ps in hand.
