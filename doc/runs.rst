Long runs
=========

Runs that take longer than a sign-off bench may are make targets. Each runs on its own at one corner, from the
corner's entry in ``signoff/mamvo.limits.toml``, and its result is recorded here, failures too. The two sweeps
run the sign-off benches through ``signoff sim`` at other conditions, at most three runs at once, and write
their own notes. All figures come from schematics, except those of ``jitter-spread-tt``, which come from the
model fitted to the schematic benches.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Target
     - What it runs
     - Recorded result
   * - ``test-rtl-long``
     - The modulator's RTL bench in Verilator, 10^8 samples for each of its main cases.
     - PASS, 4.3·10^8 samples, output within −3 to +4, largest mean error 1.34 counts, 519 s CPU.
   * - ``loop-full-tt``
     - The settling run's 220 reference cycles with every block on transistors and the modulator in d_cosim.
     - Not run to the end. The core bench's ten transistor cycles at tt took 14.1 CPU seconds per simulated ns
       (666 s for 47 ns with its operating-point run), so 220 cycles would take about 3.5 CPU hours. That is
       why the loop and core benches use the two-run form.
   * - ``loop-preset-ss``
     - The settling run at ss with VCTRL preset 10 and 5 mV above and below lock.
     - Run with the first-cut ring and pump, before their redesign. Band 4, gain 5.54 GHz/V, preset 0.3272 V, pump code 13. With the preset 10 mV high, 5 mV high, 5 mV low
       and 10 mV low the settling run gave 24.3, 16.8, 2.23 and 4.71 ps and 101.2, 61.9, 15.2 and
       52.8 ppm. The 10 mV high case misses both lock rows (20 ps, 100 ppm); the others meet them.
       The signed phase errors are −24.3, −16.8, −2.23 and +4.71 ps against −9.42 ps with the preset
       within 2 mV, as the design failures explain (Loop, "Preset off lock at ss"). An earlier cut of the
       bench gave 7.57, 0.80 and 18.2 ps and 62.6, 20.6 and 65.4 ppm at 10 mV low, 5 mV low and 5 mV high,
       and its 10 mV high case did not run to its end. The four runs took 2,184 CPU seconds.
   * - ``noise-check-tt``
     - The ring noise's cross-check at tt, which binds no row: the lock band, the ring's kicks and .noise as in
       the noise bench, then one transient of 400 periods in which seeded gaussian trrandom current sources,
       sized from the white part of .noise and scaled up 100 times in power, stand in for the device noise on
       the ring's nodes. Its ten-period timing growth is compared with the estimate from the kicks.
     - Run at commit ad8a034 (60-fin bias diodes): estimate 0.98 ps, transient 1.14 ps over ten periods, 1,364
       CPU seconds. With the 30-fin diodes the same check read 1.31 against 1.45 ± 0.12 ps at tt and 1.43
       against 1.47 ± 0.11 ps at ss. The transient reads 3 to 16% above the estimate.
   * - ``jitter-spread-tt``
     - Jitter with spreading on, a model figure that binds no row. The model bench's ring and pump fits at tt, one
       simulation at a time, then the model at 4.0 GHz through the Verilated logic over 8 spread periods (64,000
       reference cycles at N = 16 with s1[0] = 1 and no pump mismatch). The ring's phase at each REF edge is set
       against an ideal clock that follows the programmed spread profile, and with spreading off against a clock
       at 16 times the reference.
     - Run at commit eb6ab8f. With spreading on 8.35 ps rms and 30.2 ps peak, with it off 8.21 ps rms and 30.5 ps
       peak (model). Nearly all of it is the modulator's quantization through the loop, for which the linear loop
       gives 7.5 ps, and the spread adds about 1.5 ps in root sum of squares. 121 CPU seconds, of which the
       ring's six runs took 88.
   * - ``bench-model``
     - One 33 ms ramp of the loop model at 4.0 GHz through the Verilated logic, with a ring and pump of the
       plan's figures.
     - 1.04 to 1.19 million reference cycles a second on one core of a loaded machine at commit e48bc52,
       against 0.43 to 0.59 million at commit 28fac98 (Speed of the model, below). At commit dffe550, five runs
       taken in turn with five of commit 5cf166e on core 4: 1.23 to 1.58 million against 0.91 to 1.46 million
       (CPU of the sign-off run, Model bench).
   * - ``wireload``
     - Every bench that has corners, at the corners of its rows, with cwire = 0.3 fF
       (``--at cwire=0.3e-15``), one folder a run under build/sweeps/wireload, then the notes on doubled wire
       loads, which compare each row with the last sign-off run. The model bench runs two simulations at once,
       so its three runs go one at a time after the others.
     - Run at commit ad8a034 (60-fin bias diodes) against the CI run of 739948d. No row changed its verdict:
       the spur rows miss at both loads, the core has no figure at ff and power is not built, and every other
       row with a figure passes. The top of the range at ss fell from 5.24 to 5.08 GHz (margin 0.44 to
       0.27 GHz), the least band overlap by 2.3 to 3.3 points, the static phase error rose from 2.5, 4.5 and
       0.57 ps to 4.8, 7.9 and 2.1 ps at tt, ss and ff, and the least bandwidth at ff fell from 5.50 to 5.15 MHz.
       Random jitter moved by under 0.12 ps and quadrature by under 0.04 ps. 25 runs, 135 CPU minutes, of which
       loop 50, core 28 and quad 21. An earlier run at commit 4e3b3c2 (30-fin diodes, against the CI run of
       e3c6253, without noise and quad) gave the same verdicts.
   * - ``crossed``
     - The ring, div, pfdcp and loop benches at four crossed cases: ss devices at −40 °C
       (``--corner ss --at temp=-40``), ff devices at 125 °C and 0.665 V (``--corner ff --at temp=125
       --at vdd=0.665``), and ss and ff devices with rscale and cscale at 0.8 and 1.2. One folder a run under
       build/sweeps/crossed, then the notes on crossed corners.
     - Run at commit ad8a034, with the ring stage's 60-fin bias diodes. Every row passes in every case. The
       tightest are the lock phase at 16.8 ps with ff devices and slow passives, and the static phase error at
       7.0 ps with ss devices and fast passives. 16 runs, 88 CPU minutes, of which the four loop runs took 63;
       the ring took 5.1 CPU minutes with ff devices and slow passives. An earlier run at commit 4e3b3c2, with
       30-fin diodes, also passed every row (lock phase 14.3 ps at the same case, 93 CPU minutes).
   * - ``tuning``
     - Every eighth band (0, 8, ..., 56, 63) at nine VCTRL points over the control window and at the three
       taps, at tt, through the ring bench's own sweep (``mamvo_bench.py tuning tt``). ``make plots`` runs it
       and draws the tuning plot with the covers at ss and ff from the ring bench's runs in the last sign-off
       run.
     - Run at commit b6e4776 (60-fin bias diodes): 99 segments, 5.3 CPU minutes. Its cover at the 0.50 tap
       agrees with the ring bench's in the CI run of 739948d (2.47 to 6.33 GHz). The same segments inside the
       ring bench (2.5 to 4.3 CPU minutes a corner) would more than double it at every corner of every
       sign-off run, so they run here, once, outside CI.

Spur row
--------

The spur row is missed at every corner we ran, and no window of the four spur runs holds a narrow peak above
the detection bound. The figure is therefore the bound itself, the highest floor of any bin in any window plus
15 dB. All figures below are model figures, from the model bench's own ring and pump fits at the corner
(``signoff sim signoff/mamvo.toml model``), with 8% pump mismatch unless a row says otherwise.

The floor is the modulator's quantization through the closed loop. The modified third stage puts
(1 − z^−1)(1 − z^−1 − z^−2) between its error and the divider's phase, so the phase noise is shaped to second
order, and the loop passes it up to its crossover and flattens it between the crossover and the ripple pole at
21.6 MHz. The table compares the median over the windows of each bin's floor with
``(2π)²/(12·fref)·|(1 − z^−1)(1 − z^−1 − z^−2)|²·|G/(1 + G)|²`` in a Hann bin of 75 kHz noise bandwidth, less
1.6 dB for the median of exponential bins (tt, N = 16, band 18 to 20, code 15).

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 20 20

   * - Case
     - Highest floor, 8% mismatch
     - Highest floor, no mismatch
     - Median floor's peak
     - Expected peak
   * - spread
     - −44.7 dBc at 8.7 MHz
     - −44.9 dBc at 12.4 MHz
     - −46.1 dBc at 9.5 MHz
     - −47.0 dBc at 12.4 MHz
   * - X = 1
     - −44.1 dBc at 16.3 MHz
     - −44.2 dBc at 10.0 MHz
     - −47.1 dBc at 14.7 MHz
     - −47.0 dBc at 12.4 MHz
   * - X = M/4 + 1
     - −43.9 dBc at 14.6 MHz
     - −44.1 dBc at 14.6 MHz
     - −47.0 dBc at 13.1 MHz
     - −46.9 dBc at 12.5 MHz
   * - X = M/2
     - −43.8 dBc at 14.5 MHz
     - −44.1 dBc at 8.4 MHz
     - −47.0 dBc at 16.2 MHz
     - −46.9 dBc at 12.5 MHz

The median floor follows the prediction within 0.5 dB from 8 to 30 MHz. The highest floor lies 3 dB above the
median, which is the scatter of a median of 80 bins over 837 windows of 2,496 bins. The mismatch folds noise
down only below a few MHz (at 1 MHz it lifts the floor from −59.7 to −54.4 dBc against −62.8 dBc expected),
which is 10 dB under the peak, so it does not set the figure. Near fref/2 the floor has fallen to −61 dBc. The
threshold holds its false-peak rate: white noise gave one bin in 8.4·10^6 at 15 dB over its floor and four at
14 dB, so the four runs' 6.3·10^6 bins hold less than one noise peak, and a lower threshold would only report
the noise's own largest bin, about as high as the bound. The RTL, the Python modulator and the book's
structure agree (Mai and Kennedy, *Wandering Spurs in MASH-Based Fractional-N Frequency Synthesizers*,
section 6.3.1.2), and a wrong sign of the e3[n−2] feedback would read 3.8 dB off the prediction.

To meet −35 dBc the median floor's peak must come down by about 6 dB. It scales with the square of the
crossover, and the bandwidth row leaves room for about 15% less at ss. We tried three filters in the model,
each with the tt and ss fits of the runs above.

.. list-table::
   :header-rows: 1
   :widths: 28 12 24 12 24

   * - Filter (R1, C1, C2)
     - Spur, tt
     - Bandwidth and margin, tt
     - Spur, ss
     - Bandwidth and margin, ss
   * - 6.4 kΩ, 28 pF, 1.2 pF (the design)
     - −28.8 dBc
     - 5.23 to 5.41 MHz, 62.7°
     - −28.4 dBc
     - 4.42 to 5.36 MHz, 59.9°
   * - 6.4 kΩ, 28 pF, 2.0 pF (ripple pole at 13 MHz)
     - −29.2 dBc
     - 4.92 to 5.08 MHz, 55.6°
     - −29.2 dBc
     - 4.11 to 4.90 MHz, 51.4°
   * - 5.2 kΩ, 34 pF, 1.5 pF (crossover 18% lower)
     - −29.8 dBc
     - 4.31 to 4.46 MHz, 63.6°
     - −30.2 dBc
     - 3.65 to 4.44 MHz, 62.1°
   * - 5.2 kΩ, 45 pF, 2.6 pF (both)
     - −31.0 dBc
     - 4.09 to 4.22 MHz, 59.1°
     - −31.0 dBc
     - 3.43 to 4.16 MHz, 54.8°

At ff the design read −27.1 dBc, in band 60 to 63 with code 18. When the attempts were run its bandwidth rows
had no figure there, because the cold start at N = 12.8 ended in the logic's error state (band 63 ran at
4.01 GHz at the 0.50 tap), so the attempts were not run at ff. The CI run of 739948d gives 5.50 and 5.53 MHz at ff, and the attempts
were not run again there.

Each attempt misses the spur row and also a bandwidth or margin row at ss, so the filter stays as it was. A
further pole does no better. In the linear loop, which the floor test holds to the model within 0.75 dB, a pole
at 25 to 60 MHz raised the floor's peak by 0.6 to 1.2 dB, because the margin it takes sharpens the peaking at
the crossover more than it cuts the plateau. Even a loop that passed everything up to 3.75 MHz and nothing
above would leave a floor of −52.0 dBc there, a figure near −34 dBc with the floor's scatter. The row needs a smaller quantization step at
the divider (the ring's eight phases give an eighth of a VCO period), cancellation of the quantization in the
pump, or third-order shaping in the modified stage, and each of these changes the architecture. The standard
MASH 1-1-1 in the same loop would give a floor peak of −55.7 dBc and a figure near −38 dBc, but it brings back
the wandering spurs.

CPU of the sign-off run
-----------------------

CPU minutes of each bench at each corner in the last CI run, ``bash .ci/run`` on a clean clone of commit
a627aa7 pinned to two cores (``taskset -c 0,1``, so ``signoff run -j 2``) with no other job on the machine, from
the line ``bench CPU`` that each bench writes to its log. The last column gives the CI run of 28fac98 below.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 18 24

   * - Bench
     - tt
     - ss
     - ff
     - Plan's budget a corner
     - 28fac98: tt, ss, ff
   * - ring
     - 3.8
     - 3.2
     - 5.6
     - 3
     - 4.3, 3.5, 5.8
   * - quad
     - 6.2
     - 5.5
     - 10.9
     - 6
     - 8.5, 7.4, 12.2
   * - div
     - 3.8
     - 3.4
     - 4.2
     - 2.5
     - 2.4, 2.6, 4.0
   * - pfdcp
     - 1.6
     - 1.4
     - 1.8
     - 1
     - 1.3, 1.2, 1.6
   * - noise
     - 5.1
     - 4.5
     - 6.3
     - 4
     - 4.2, 3.9, 5.3
   * - model
     - 4.7
     - 3.8
     - 4.9
     - 3
     - 5.3, 3.6, 4.2
   * - loop
     - 14.4
     - 14.0
     - 17.1
     - 9, 9 and 12
     - 17.4, 16.5, 25.6
   * - core
     - 22.8
     - 21.1
     - 3.4
     - 15
     - 21.3, 18.8, 4.3
   * - power
     - 13.0
     -
     -
     - 6
     - 11.2
   * - logic
     - 0.5
     -
     -
     - 2 with ffwander
     - 0.5
   * - ffwander
     - 0.1
     -
     -
     -
     - 0.1
   * - flow bench
     - 0.1
     -
     -
     -
     - 0.1

The benches took 187.0 CPU minutes, the faults' reruns 17.8 in their benches besides the layout
fault's remake of the layout, and the flow 37.1 in the build. The whole of ``.ci/run`` took 136 min 56 s of
wall time and 263.4 CPU minutes (SIGNOFF OPEN, spec 31 of 36, faults 4 of 4 in 1,038 s),
still past the plan's 105 minutes on two cores, its bound of 200 CPU minutes and the 120 minutes that CI allows.
This run holds every cut measured since the CI run of 28fac98: the model's ramps twice as fast, trap at ff,
the layout fault without the power, warm quad seeds, one band search, the noise bench's fit and noise point,
the core deck's saved vectors, and the settling run's ideal static codes and ``trtol`` 2 (below). The machine's
speed moved again: the core's main run at tt, the same deck but for its saved vectors, took 1,253 CPU s against
1,132, while the flow took 37.1 minutes against 31.2 and 40.8. The model bench's ring run at ff (band 63,
6.46 ns) read 41.1 CPU s in the run of 28fac98 and 132.5 s in this one, but those lines do not give a run's own
CPU (Model bench, below).

CI run of 9448437 on eight cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bash .ci/run`` on a clean clone of commit 9448437, with all eight cores of the design machine (``signoff run
-j 8``) and no other job on it, took 27 min 39 s of wall time and printed 117.8 CPU minutes (SIGNOFF OPEN, spec
32 of 37, faults 4 of 4 in 337 s). The benches took 81.6 CPU minutes, the faults' reruns 14.4 in their benches
besides the layout fault's remake of the layout, and the flow 13.2 in the build (475 s of wall time). CPU minutes
of each bench, from the line ``bench CPU`` of its log:

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 18

   * - Bench
     - tt
     - ss
     - ff
     - Plan's budget a corner
   * - ring
     - 1.9
     - 1.7
     - 2.3
     - 3
   * - quad
     - 2.7
     - 2.1
     - 3.9
     - 6
   * - div
     - 1.4
     - 1.4
     - 1.7
     - 2.5
   * - pfdcp
     - 2.8
     - 2.2
     - 3.6
     - 1
   * - noise
     - 2.0
     - 1.8
     - 2.5
     - 4
   * - model
     - 1.6
     - 1.4
     - 1.7
     - 3
   * - loop
     - 5.5
     - 5.1
     - 6.5
     - 9, 9 and 12
   * - core
     - 9.0
     - 8.6
     - 2.4
     - 15
   * - power
     - 5.5
     -
     -
     - 6
   * - logic, ffwander, flow bench
     - 0.2, 0.1, 0.1
     -
     -
     - 2 with ffwander

The pfdcp bench now runs the ring's band search and trim taps for the trim's code at N = 16, and eleven front-end
runs of five offsets each (matched, then ten seeds of mismatch), besides its DC sweep and its two runs at code
28. The core at ff stopped at its step collapse, 0.23 ns into the main run, rather than running to the bench's
limit. The same decks took about half the CPU of the two-core runs below, so the figures compare only with runs
of the same kind.

CI run of 3ab21dc on two cores
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``bash .ci/run`` on a clean clone of commit 3ab21dc pinned to two cores (``taskset -c 0,1``) took 133 min 8 s of
wall time and printed 193.0 CPU minutes, SIGNOFF OPEN (spec 31 of 36 in 5,873 s, faults 4 of 4 in 1,007 s).
Its ring start ran band 0 first, which moved the lock point at ss by 6 µV, and the core bench's operating point
failed there after 74 CPU s (design failures, Loop); at ff the lock point moved by 9 µV and the core's main run
did not collapse, but ran on until signoff stopped the bench at its 40-minute limit, and the CPU of that killed
run is not in the printed total. From its 87th minute a second CI run, of 9e3f2f4, used the other six cores. The
flow took 27.9 CPU minutes (17.7 of wall time) in the build, the faults' reruns 16.1 in their benches. Bench CPU
in minutes:

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 18

   * - Bench
     - tt
     - ss
     - ff
     - Plan's budget a corner
   * - ring
     - 3.7
     - 3.4
     - 4.0
     - 3
   * - quad
     - 5.0
     - 3.8
     - 8.0
     - 6
   * - div
     - 2.5
     - 2.5
     - 3.0
     - 2.5
   * - pfdcp
     - 1.1
     - 0.8
     - 1.1
     - 1
   * - noise
     - 3.8
     - 3.4
     - 4.3
     - 4
   * - model
     - 2.7
     - 2.8
     - 3.4
     - 3
   * - loop
     - 10.9
     - 10.9
     - 13.0
     - 9, 9 and 12
   * - core
     - 18.8
     - 1.2 (stopped)
     - killed at 40 min
     - 15
   * - power
     - 10.3
     -
     -
     - 6

The settling run at tt ran the same deck as in the run of a627aa7 and took 576 against 765 CPU s, and the core's
main run at tt, also the same deck, 1,046 against 1,253 CPU s: the machine was faster, so this table and that of
a627aa7 differ by more than the cuts.

Model bench
~~~~~~~~~~~

The line that the model bench prints after each ring run (``band63: 6.46 ns in 132.5 CPU s``) is the growth of
the CPU of the bench's finished simulators over that run. The bench keeps two simulations in flight, so the line
also counts every other run that ended meanwhile; only ``bench CPU`` and the ngspice total are right. In the CI
run of a627aa7 at ff the band 63 run began as band 0 ended and ended last, so its 132.5 s hold the charge run,
bits (40.2 s on its own line) and ends_125C (21.8 s) besides its own. In the CI run of 28fac98 its 41.1 s held
band 0, whose own line held the charge run. The run does the same work every time: 2,493 accepted time points in
both CI logs and in ours. A hand run of its deck at ff with ``rusage all`` (``taskset -c 4``) took 2,493 accepted and 607
rejected time points and 12,680 Newton iterations in 29.1 CPU s, of which the device load took 26.5 s.

Each simulation's own CPU, the bench's fit runs one at a time at commit 5cf166e on core 4 (``taskset -c 4``).
These runs take their header and cells from the long runs' standalone set-up, not from signoff, and their ring
fits agree with the CI run's within 2 parts in 10^8:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Run
     - tt (CPU s)
     - ff (CPU s)
   * - pump's DC sweep
     - 13.8
     - 11.7
   * - ring's start run, 5.68 ns
     - 25.3
     - 28.5
   * - charge run
     - 12.8
     - 12.7
   * - band 0 at five points
     - 3.05 ns, 12.5
     - 2.43 ns, 12.0
   * - band 63 at five points
     - 7.69 ns, 30.6
     - 6.46 ns, 35.9
   * - bits, bands 7, 8, 16 and 32
     - 5.99 ns, 31.9
     - 4.94 ns, 33.0
   * - bands 0 and 63 at −40 °C
     - 3.39 ns, 14.4
     -
   * - bands 0 and 63 at 125 °C
     - 3.39 ns, 16.1
     - 2.84 ns, 17.1
   * - all
     - 157.4
     - 151.1

The ring runs step at the ring bench's bound (band 0's bounded period over 50, or over 75 in the band 0 run), and
the bits run spends 2.5 periods of band 32's bound after each bit turns off, since its four bands share no bit.
The model bench picks only the bands and points, and every figure of the model follows them, so we left the
simulations as they are. Two cuts in the model's own part leave every figure as it was:

- the spur measure takes each bin's floor from a running median of its 80 neighbours (commit 7e51712), which gives
  ``np.median``'s floors to the last bit;
- the control library calls Verilator's generated evaluation of the design directly after its first ``eval()``
  (commit dffe550), which leaves out the wrapper's garbage lock and message flush at each evaluation. Under
  callgrind, the library alone in the ramp's order of calls (REF's fall, REF's rise, DIVCLK) took 1,429
  instructions a cycle against 1,930.

``signoff sim`` of the model bench at commit 5cf166e (base) and dffe550, one after the other on core 4, so that
the bench's two simulations share one core. All figures come from the model fitted to the schematic runs.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure
     - tt, base
     - tt, cut
     - ff, base
     - ff, cut
   * - CPU in ngspice (s)
     - 192
     - 148
     - 171
     - 154
   * - CPU in the bench and model (s)
     - 70
     - 54
     - 75
     - 44
   * - ``bench CPU`` (s)
     - 262 (4.4 min)
     - 202 (3.4 min)
     - 246 (4.1 min)
     - 198 (3.3 min)
   * - cycles a second over the ramps
     - 1.12 M
     - 1.14 M
     - 1.01 M
     - 1.45 M

Every figure line is the same in each pair and the same as in the CI run of a627aa7, and the fit files are the
same byte for byte, so ngspice ran the same simulations twice; its 192 against 148 s at tt is the machine's
drift within the pair. The model's own part, run alone from the fit files of the CI run at tt (its groups of rows
only, base and cut in turn, twice each), took 75.0 and 72.2 CPU s before and 49.1 and 44.9 s after: the spur
runs 23.6 and 25.1 s against 8.3 and 8.3, the ramps 49.8 and 45.1 s against 38.8 and 35.0, with the same lines.
The logic bench (``signoff sim`` logic) printed the same lines with either library. At ss, dffe550 alone on
core 4 printed the same lines as the CI run of a627aa7 in 193 CPU s (ngspice 143, the bench and model 50),
against 228 s (149 and 79) there; that is no pair, so the machine's drift is in it.

The bench stays past the plan's 3 minutes a corner, since ngspice takes three quarters of it. In the ramps the
loop's own stepping (numba, with its exponentials) takes about three fifths of a cycle and the logic two fifths,
two evaluations at about 1,430 instructions a cycle. numba calls the library's entry points natively, and
those functions, pins and outputs included, take about 3% of a ramp's samples (``perf``, one ramp at tt).

Start run and output run
~~~~~~~~~~~~~~~~~~~~~~~~

Two cuts tried since the CI run of a627aa7, each measured by ``signoff sim`` on the schematic on one core
(``taskset -c 1``), commit 5cf166e and then the cut one after the other; the second is kept:

- The ring's start run takes band 0 first and band 63 after it, so it needs no wait for an off bit's channel
  (notes on the ring bench): 4.42 ns of ring time against 5.68. Every bench that runs the ring runs it once a
  corner, about 27 times in a CI run. Its own deck, run outside the bench: at tt 7,402 Newton iterations, 1,328
  accepted and 303 rejected time points against 8,780, 1,636 and 401, in 21.7, 18.5 and 19.0 CPU s against
  20.9, 25.9 and 26.6, taken in turn; at ff 10,981 iterations against 12,862, 30.1 CPU s against 37.6.
- The noise bench's output and divider run stops at 3.775 ns, past the measured DIVCLK edge (3.49 ns at tt and
  3.47 at ff), instead of 4.65 ns, and runs the whole count only if that edge is missing (notes on the noise
  bench). It holds 1,391 points against 1,715 at tt and 1,496 against 1,845 at ff, every one the same to the bit
  as the longer run's, so the edge figures do not move.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Bench
     - 5cf166e
     - cut
   * - ring tt
     - start 20.5 CPU s; bench 225 s
     - start 16.0 CPU s; bench 217 s
   * - ring ff
     - start 45.9 CPU s; bench 269 s
     - start 35.3 CPU s; bench 306 s
   * - div tt
     - start 22.6 CPU s; bench 175 s
     - start 21.1 CPU s; bench 172 s
   * - noise tt
     - start 21.1, output and divider 23.0 CPU s; bench 198 s
     - start 25.1, output and divider 27.8 CPU s; bench 272 s
   * - noise ff
     - start 39.5, output and divider 47.1 CPU s; bench 258 s
     - start 33.3, output and divider 37.5 CPU s; bench 294 s

The machine slowed between the runs of a pair: the unchanged kick run of the noise bench took 92.3 and 126.5
CPU s at tt and 93.0 and 121.9 at ff, and the ring's search and lock runs at ff rose by 43 to 68%. The benches'
totals therefore show the machine, not the cuts; the simulated time and the iterations above show the cuts.

The figures moved within the numerical noise. As the noise we take a base run whose ring deck went straight to
source stepping for its operating point (``noopiter``), which changes only how Newton reaches that point:

- Ring at tt: the bands run's frequencies moved by up to 0.020% (rms 0.0055%) against up to 0.016% (rms
  0.0037%) in the noise run. range_low read 2.472 GHz in all three runs, range_high 6.3252 and 6.32518 GHz,
  band_overlap 84.8388 and 84.8006% (84.83 in the noise run), kvco 6.231 and 6.229 GHz/V (6.224). drift_pct
  moved from 0.627 to 0.6457%, as the 125 °C run moved by 0.017%, the size of one frequency's noise. lock_power
  moved from 1.301 to 1.299 mW: its window holds no whole number of periods, and the segment powers moved by up
  to 0.32% against 0.12% in the noise run.
- Ring at ff: range_low 2.91931 and 2.9193 GHz, range_high 7.88281 and 7.88272 GHz, band_overlap 83.4228 and
  83.3819%, kvco 5.516 and 5.519 GHz/V, drift_pct 2.992 and 2.989%, lock band 36 in both.
- div at tt: the input at 9.6433 and 9.6428 GHz, no wrong count in either.
- Noise: rj_ps 3.26125 and 3.26123 at tt (3.2589 in the noise run) and 2.84881 and 2.85076 at ff, the same lock
  band and pump code, VCTRL within 23 µV.

The start with band 0 first is not kept. In the CI run of 3ab21dc on two cores it moved the lock point at ss
from 0.330064 to 0.330058 V, and the core bench's operating point at 125 °C failed there (``Transient op failed``)
after 74 CPU s, so the core rows had no figure at ss. The same deck with the preset at 0.330064 V finds its point.
The start runs band 63 first again (commit 9e3f2f4).

Three settings of the start run gave nothing: ``noopiter`` (the operating point takes 68 of its 8,780
iterations at tt), KLU (31.5 CPU s against 22.6 for the same deck) and a 3 ps step in place of 4.17 (with band 0
first, 10,355 iterations against 10,981 at ff, and 6,123 against 4,827 at ss, where no step was rejected).

Pump bench
~~~~~~~~~~

The pfdcp bench's two static phase error runs bound gear's step at 40 ps in place of 10 ps (commit 01f326b). The
bound binds only between edges, since after each breakpoint of the REF and FB sources the step starts near 2 ps.
A run whose step collapses runs again at 10 ps: at ff the low end's run collapsed at a REF edge with a 20 ps
bound, though not with 40 or 100 ps. ``signoff sim`` of the bench at commit 5cf166e and the cut, one after the
other on one core, took 66 and 50 CPU s at tt and 89 and 55 s at ff. Every figure of the DC sweep is unchanged.
The static phase error moved within the spread of the same deck over step bounds of 1 to 100 ps:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Figure (ps)
     - tt: 5cf166e, cut
     - ss: a627aa7 in CI, cut
     - ff: 5cf166e, cut
   * - spe_low_ps
     - 1.086, 0.857
     - 0.370, -0.016
     - -0.253, 0.171
   * - spe_ps (high end)
     - 2.501, 2.510
     - 4.488, 4.459
     - 0.573, 0.568
   * - reset_ps
     - 53.34, 53.46
     - 74.03, 74.37
     - 40.44, 40.48

At tt the low end read 1.057, 1.365, 1.086, 0.837, 0.857 and 0.850 ps at bounds of 1, 5, 10, 20, 40 and 100 ps.
With the cut, the fault pump_dump_grounded read static_phase_error 22.64, 26.33 and 20.08 ps at tt, ss and ff
(22.85, 26.54 and 19.97 in the CI run of a627aa7).

Two further cuts were measured and left out. The div bench's anchor and ratio runs at ``chgtol`` 1e-15 took 30%
fewer Newton iterations at tt, but every DIVCLK edge came 1.3 to 1.6 ps later (periods within 0.21 ps), ff gains
nothing since its step collapses there and runs again at 1e-16, and the bench's CPU moved by less than the
machine's drift. The power bench with its own deck that counts 4 to the aligned edge, and its lock point without
the core's check run, took 566 and 593 CPU s against 639 and 642 at tt with the same power to 0.1 uW in each
block, but it copies the core's deck, and its counted edges came 1.1 to 1.7 ps late, since the ring had run
3 ns less.

The flow since the CI run of a627aa7: ``make flow`` on an empty ``build/flow`` took 2,177 and 2,152 CPU s (36.3
and 35.9 minutes, 1,330 and 1,313 s of wall time) in two runs at commit 5cf166e, one before and one after a run
at commit 87f0847, which took 1,936 s (32.3 minutes, 1,185 s), each with two threads on the same two cores while
other jobs shared the machine. At 87f0847 the detailed
router's passes 1 and 2 rip up only the nets at violations and its pass 0 takes one maze iteration, and ORFS
writes no timing report at each stage and no IR drop; routing still ends clean and the four slacks moved by at
most 1.5 ps. The layout fault's ``make flow-layout`` took 829 CPU s at 5cf166e and 684 s at 87f0847 (notes on the
logic's layout, Pass schedule). Both stay past the plan's 21 and 9 minutes.

Earlier CI runs
~~~~~~~~~~~~~~~

CPU minutes of each bench at each corner in the CI run of 28fac98, ``bash .ci/run`` on a clean clone of commit
28fac98 pinned to two cores (``taskset -c 0,1``, so ``signoff run -j 2``), from the line ``bench CPU`` that each
bench writes to its log; the bench's own Python and its simulators are counted. Other jobs used the machine's
other six cores for most of the run. The last column gives the CI run of 58a5cb0 on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 18 24

   * - Bench
     - tt
     - ss
     - ff
     - Plan's budget a corner
     - 58a5cb0: tt, ss, ff
   * - ring
     - 4.3
     - 3.5
     - 5.8
     - 3
     - 3.7, 2.8, 4.7
   * - quad
     - 8.5
     - 7.4
     - 12.2
     - 6
     - 8.8, 6.7, 12.9 (ten periods)
   * - div
     - 2.4
     - 2.6
     - 4.0
     - 2.5
     - 2.5, 2.3, 2.8
   * - pfdcp
     - 1.3
     - 1.2
     - 1.6
     - 1
     - 0.9, 0.8, 0.9
   * - noise
     - 4.2
     - 3.9
     - 5.3
     - 4
     - 4.5, 3.9, 4.8
   * - model
     - 5.3
     - 3.6
     - 4.2
     - 3
     - 3.5, 3.0, 4.0
   * - loop
     - 17.4
     - 16.5
     - 25.6
     - 9, 9 and 12
     - 16.6, 14.4, 18.9
   * - core
     - 21.3
     - 18.8
     - 4.3
     - 15
     - 15.9, 15.1, 4.1
   * - power
     - 11.2
     - 
     - 
     - 6
     - 10.2
   * - logic
     - 0.5
     - 
     - 
     - 2 with ffwander
     - 0.2
   * - ffwander
     - 0.1
     - 
     - 
     - 
     - 0.0
   * - flow bench
     - 0.1
     - 
     - 
     - 
     - 0.1

The benches took 197.0 CPU minutes, against the plan's 133 for the benches at every corner and 6 for power. Every
line is past its share but div's at tt, noise's at ss, and the core's at ff, where the main run stops at its
collapse and gives no figure. The loop bench, 59.5 minutes, is the largest: its settling run took 922 CPU s at tt
of the bench's 1,043. The core's main run took 1,009 and 1,132 s at tt and ss, 21 and 23 CPU s a simulated ns.

The faults check passed, 4 of 4, in 1,244 s of wall time. The reruns took 324, 259 and 323 CPU s for the model
bench (loop_filter_c2), 93, 70 and 101 s for the pfdcp bench (pump_dump_grounded), 54 s for the logic bench
(band_search_distance) and 10 s for the flow bench (router_one_pass), 20.6 minutes in all; the copies' builds
are not in the logs, and the layout fault's ``make flow`` redid detailed routing and all that follows it. The
flow took 31.2 CPU minutes in the build (1,770 s user and 102 s system, 20 min 27 s of wall time beside
``make test``), and pytest 5 minutes.

The whole of ``.ci/run`` took 142 min 38 s of wall time and 272.2 CPU minutes, past the plan's 105 minutes on two
cores and its bound of 200, and past the 120 minutes that CI allows. ``signoff/pending`` lists this under cpu-run
and cpu-benches. The machine's speed moves the readings by up to a third: the same flow took 40.8 CPU minutes
(2,320 s user and 126 s system) in the next clean clone, of commit 80094fc, on the same two cores with at most
one other job, and the detailed router's pass 0 took 516, 626, 683 and 715 CPU s in four runs of the same layout.

The next CI run, ``bash .ci/run`` on a clean clone of commit 80094fc on the same two cores with at most one other job on the
machine, took 143 min 6 s of wall time and 274.3 CPU minutes (SIGNOFF OPEN, faults 4 of 4). Its benches
took 193.7 CPU minutes at tt, ss and ff: ring 4.7, 3.8, 5.6; quad 7.7, 6.4, 12.9; div 2.4, 2.7, 3.4; pfdcp 1.4, 1.2, 1.3; noise 5.3, 4.9, 5.8; model 3.5, 3.4, 3.7; loop 17.8, 16.7, 20.5; core 21.3, 19.2, 4.1; power 13.2; the faults' benches 18.1. It read the loop bench's
settling run with trap at every corner: lock_phase 6.79877, 1.54494 and 13.7208 ps, lock_freq 38.2077,
23.526 and 46.0002 ppm, agree_pct 3.95965, 2.52586 and 7.44393%.

Cuts since the CI run, each measured by ``signoff sim`` against the same bench at commit 28fac98:

- the model's ramps run twice as fast (Speed of the model, below): the model bench's own part took 66 s against
  115 s at tt, and every figure printed the same;
- the settling run integrates with trap at ff as well: 19.8 CPU minutes against 24.5 with gear (below);
- the layout fault's copy remakes the layout and its corner slacks only (``make flow-layout``), not the activity
  run and power, about a minute less; ``make flow-layout`` in a copy with the patch took 848 CPU s and the flow
  bench then read 843 violations.

A trial of the quad bench with warm starts from the nominal run and a lock point from the two bands next to 4.0
GHz read 312, 357 and 593 CPU s at tt, ss and ff against 456, 421 and 783 s before, on two shared cores; its
figure moved from 2.397 to 2.329 ps at tt, toward 2.351 ps from all 30 seeds at 400 steps a period. It was not
run in CI and is not merged.

Since the CI run of 80094fc the band search is one search for every bench. The start run's period bounds, scaled
to mid window, place the target between two codes; each run of one band at mid window narrows the bracket until
it holds two neighbours, and the nearer of the two is kept, the faster on a tie. This is the band that the binary
search gave, since a higher code is slower and only those two bands decided it. Bands already measured bound the
bracket from the start (in the ring bench, the twelve bands of its bands run at the 0.50 tap), and a table that
does not fall with the code fails the bench. The quad bench's lock point, the lock point of the noise, loop, core
and power benches, and the ring bench's lock band all use it. Two more cuts in the noise bench leave its figures
as they were:

- The ring's edge fit tries 25 tail time constants for each of the four bias nodes twice and rebuilt the whole
  fit, mostly in Python, for each of the 200 trials. The columns that no tail changes are now built once: on the
  edges of the tt run it gives the same steps, residual, tails and period to the last bit, in 1.1 CPU s against
  18.1.
- The output path's noise deck solves its operating point once for each of its two noise analyses, and Newton's
  direct attempt used up its 2,000 iterations each time before gmin stepping found the point. ``noopiter`` goes
  straight to gmin stepping (design failures, Noise).

Each run below is ``signoff sim`` of one bench at one corner on the schematic, pinned to two cores
(``taskset -c 6,7``) with one other of our runs beside it, and for a few minutes of the ring runs at ff
(a13d484) and at tt (66ec171) two more; other jobs used the machine's other cores.
Base is commit 66ec171, the search commit a13d484, the noise cuts commit b22679e. The same deck moved by up to 63%
in CPU from run to run (the ring's start run read 18.7 and 29.5 CPU s at tt, 26.8 and 43.7 at ff), so the
simulated time is the firmer measure of the search.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18

   * - Noise bench at tt
     - 66ec171
     - a13d484
     - b22679e
   * - band, VCTRL, kvco
     - 24, 0.353524 V, 5.87488 GHz/V
     - the same
     - the same
   * - rj_ps
     - 3.26125
     - 3.26125
     - 3.26125
   * - edge_divider_fs, share_pfd_div_pct
     - 204.164, 0.374422
     - 204.164, 0.374422
     - 204.163, 0.374421
   * - every other figure
     -
     - the same
     - the same
   * - band search
     - 6 runs, 10.26 ns, 46.9 s
     - 2 runs, 3.45 ns, 15.9 s
     - 2 runs, 3.45 ns, 16.1 s
   * - lock_cpu_s
     - 102.3
     - 70.8
     - 82.1
   * - ring_cpu_s
     - 146.1
     - 155.5
     - 143.5
   * - output_divider_cpu_s
     - 52.1
     - 55.7
     - 33.0
   * - bench CPU (minutes)
     - 342 s (5.7)
     - 326 s (5.4)
     - 277 s (4.6)

At ff the noise bench read band 36, VCTRL 0.365642 V and rj_ps 2.84881 at both 66ec171 and b22679e, every
figure the same but edge_divider_fs, 131.322 against 131.324. Its search took 3.44 ns and 22.7 CPU s against
10.60 ns and 62.8 s, lock_cpu_s 97.3 against 132.7, and the bench 314 CPU s (5.2 minutes) against 379 (6.3). At
ff the output path's noise point gains little from ``noopiter``: Newton's direct attempt fails there within a
second, and the point took 6.7 CPU s against 7.7.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Ring bench
     - tt, 66ec171
     - tt, a13d484
     - ff, 66ec171
     - ff, a13d484
   * - lock_band
     - 24
     - 24
     - 36
     - 36
   * - every figure
     -
     - the same
     -
     - the same
   * - search
     - 7 bands, 8.40 ns, 42.4 s
     - 2 runs, 3.45 ns, 18.7 s
     - 7 bands, 9.46 ns, 61.4 s
     - 2 runs, 3.44 ns, 22.5 s
   * - bands run
     - 32.8 ns, 167.0 s
     - 32.8 ns, 176.0 s
     - 27.0 ns, 184.1 s
     - 27.0 ns, 180.7 s
   * - bench CPU (minutes)
     - 294 s (4.9)
     - 287 s (4.8)
     - 344 s (5.7)
     - 328 s (5.5)

Both benches stay past the plan's shares, noise's 4 and the ring's 3 minutes a corner:

- Noise: the kick run takes 125 to 137 CPU s at tt for 59.2 periods at 200 steps a period, all of which the fit
  reads; the lock point 71 to 82 (start run 19 to 26, the pump's DC sweep 14); the output path's transient about
  23. The ring's start run of 8 periods repeats the kick run's first 8, but the kicks are planned from it.
- Ring: the bands run takes 53 to 61% of the bench, and nearly every one of its steps is the limit of 75 steps in
  band 0's bound. Split into a run of bands 0 to 8 and one of bands 15 to 63, its layouts would hold 18 to 20%
  fewer steps at tt and ff (counted from the runs' own bounds, not run), but the slow bands would step 37 to 40% longer,
  and the step moved the lock run's top point by up to 0.17% (notes on the ring bench, Step limit).

The loop's settling run since the CI run of 58a5cb0. These runs were made on the design machine while other runs
shared it, so their CPU reads 26 to 49% above that run's for the same deck (the loop bench at tt read 24.8 minutes
against 16.6, at ff 23.8 against 18.9); compare them with each other, not with the table. All figures come from
the schematic.

- Gear at every corner, the deck of commit 77b6b11 (``signoff sim`` loop at tt): 6.72 ps, 36.5 ppm, 4.11%,
  settle_cpu_s 1,332, cpu_s 1,490; 75,403 time points, 340 a reference cycle, median step 1.0 ps.
- Trap at tt, gear below 0 °C (commit 4e49326, ``signoff sim`` loop at each corner): at tt 6.83 ps,
  35.7 ppm, 4.06%, settle_cpu_s 878, cpu_s 998 (16.6 minutes); 56,571 time points, a quarter fewer. Against
  gear at tt every REF edge moved by at most 0.13 ps and every FB edge by at most 0.36 ps (median 0.08 ps), and
  the signed lock phase by 0.11 ps. At ss 1.52 ps, 23.6 ppm, 2.52%, settle_cpu_s 794, cpu_s 894 (14.9
  minutes), against 1.46 ps, 23.3 ppm and 2.50% with gear in the CI run. At ff, with gear as before, 13.5 ps,
  46.7 ppm, 6.99% as in the CI run, settle_cpu_s 1,242, cpu_s 1,429 (23.8 minutes).
- A step bound of 400 ps instead of 100 ps, with trap at tt (the settling run alone, from the tt run's preset,
  pump code and ring fit): its first run's step collapsed at 1.82 ns. Not kept.
- The divider and ratio sequence without A devices, which would keep the default ``trtol``: the step
  collapsed at the FB edges (design failures, Loop, "Settling run without A devices"). Not kept.
- Trap at ff too (commit 5baa748, ``signoff sim`` loop at ff, against gear at commit 28fac98, both pinned to two
  cores of the shared machine): 13.72 ps, 46.0 ppm, 7.44%, settle_cpu_s 1,009, cpu_s 1,185 (19.8 minutes),
  against 13.53 ps, 46.1 ppm, 7.38%, settle_cpu_s 1,318, cpu_s 1,472 (24.5 minutes) with gear, from the same band
  37, preset 0.37027 V and code 11. It took 62,381 time points against 84,068, and every REF edge moved by at
  most 0.09 ps and every FB edge by at most 0.33 ps (median 0.08 ps). Gear itself moves its FB edges by up to
  0.36 ps (median 0.12 ps, first 70 cycles) and its REF edges by 0.01 ps when its step bound goes from 100 to 90
  ps; we take this to come from the behavioural divider, whose oscillator integrates the ring's frequency over
  the time points. At tt the deck is the same simulation as before: 6.80 ps, 38.2 ppm, 3.96%, settle_cpu_s 902,
  cpu_s 1,025 (17.1 minutes), and the old deck's first 21 cycles gave the same time points. The crossed case of
  ss devices at −40 °C, which took gear before, ran through with trap as well (``signoff sim`` loop at ss with
  ``--at temp=-40``, commit 5baa748): 1.11 ps, 29.2 ppm, 2.58%, settle_cpu_s 884, cpu_s 1,012.

Scaled by the reading of the CI run of 58a5cb0 at tt, trap would put the loop bench near 11 CPU minutes at tt and
10 at ss, still past the plan's 9; the CI run of 28fac98 read 17.4 and 16.5. Scaled by the reading of 58a5cb0 at
ff (18.9 minutes with gear against 24.5 here), trap puts ff near 15 against 12. The settling run's CPU follows its Newton iterations, since 80% of it is the FinFET model's
evaluation, and its steps are set by the truncation error at ``trtol=1``; ``xmu``, ``itl4`` and ``newtrunc`` left
trap's iterations at ff within 1% (design failures, Loop, "Settling run at ff past its CPU share"). The plan's 6
minutes a corner needs the default ``trtol``, which this deck cannot have while its divider is XSPICE.

The core's and power's main runs since the CI run of 80094fc. We ran them with ``signoff sim`` at tt (band 24,
preset 0.34817 V, code 14) and at ss (band 14, preset 0.33006 V, code 19), pinned to two cores of the shared
machine (``taskset -c 4,5``), while one other of our runs shared those cores. The figures come from the schematic.
At tt the core's main run steps at its 2 ps bound at 99.8% of its 24,462 time points. It rejects none and takes
3.8 Newton iterations a point, and ngspice's device load takes 90% of its time. The default ``chgtol`` hides the
kit's charges from the truncation test, so the bound alone sets the step. A bound of 2.5 ps, ideal sources on the
static codes and a shorter count before the aligned edge each moved the DIVCLK edges by 0.4 ps or more, and one of
3 ps collapsed the step (design failures, Loop).

We kept one change: the deck saves only the vectors that the benches read (commit a79d03e; d66f9b1 changes
only its comment). The wave, ratio and supply files came out the same to the last byte, and so did every printed
figure. We checked the saving with ngspice's own account (``rusage``) in hand runs of the main run to 24 ns
at tt, which took the same 12,047 time points and 46,444 iterations. Outside the device load, the matrix and
the truncation test they took 16.0 s of 442 with every node kept and 9.4 s of 500 with the saved vectors (the
machine ran the second 13% slower), so the saving is 1.5 to 2% of the main run. The whole runs below differ by
more than that, since the machine moves such readings. The lock point, the same work in each pair, read 94 and
114 CPU s in the core's pair and 124 and 82 s in power's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 42

   * - Run
     - Main run (CPU s)
     - Bench (CPU s)
     - Figures
   * - core at tt, 66ec171
     - 1,062
     - 1,177
     - 0 of 10 counts, 0 of 11 signs wrong, 2,829.93 ppm
   * - core at tt, a79d03e
     - 938
     - 1,072
     - the same
   * - power at tt, 66ec171
     - 575
     - 719
     - 2.37769 mW: ring 1.29294, phase converters 0.0907913, output buffers 0.152395, divider 0.0202997, front
       end 0.129263, logic 0.692
   * - power at tt, a79d03e
     - 558
     - 657
     - the same
   * - core at ss, CI run of 28fac98 (``taskset -c 0,1``)
     - 1,009
     - 1,125
     - 0 of 10, 0 of 11, 3,466.37 ppm
   * - core at ss, a79d03e
     - 864
     - 960
     - the same; the wave and ratio files the same to the last byte as the CI run's

The core's main run read 18 to 22 CPU s a simulated ns, so the core bench stays at 16 to 20 CPU minutes at tt
and ss and the power bench at 11 to 12 at tt, against the plan's 15 and 6.

The settling run with ideal sources on its static codes (commit 835b3b0): the nine bench drivers of ICP, CPEN,
EN and the filter's low inputs never switch, so the settling deck drives those nets from ideal sources at the
logic levels; the front end's start keeps its drivers. We ran ``signoff sim`` loop at tt and ff on two cores of
the shared machine (``taskset -c 2,3``), against the bench at commit 66ec171 on the same cores the same hour.
All figures come from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 14 14 12 12 12 14 12 12

   * - Corner, deck
     - lock_phase (ps)
     - lock_freq (ppm)
     - agree_pct
     - settle_cpu_s
     - cpu_s (minutes)
     - Largest REF, FB edge change (ps)
     - Time points
   * - tt, 66ec171
     - 6.7988
     - 38.208
     - 3.9596
     - 835
     - 930 (15.5)
     - 
     - 56,563
   * - tt, 835b3b0
     - 6.7965
     - 37.874
     - 4.0508
     - 755
     - 892 (14.9)
     - 0.05, 0.27
     - 56,587
   * - ff, 66ec171
     - 13.721
     - 46.000
     - 7.4439
     - 956
     - 1,119 (18.6)
     - 
     - 62,381
   * - ff, 835b3b0
     - 13.722
     - 46.931
     - 7.3527
     - 884
     - 1,042 (17.4)
     - 0.03, 0.34
     - 62,281

The median FB edge moved by 0.04 ps at tt and 0.11 ps at ff, the time points and Newton iterations stayed within
about 1%, and each figure lies inside the spread of earlier runs (46.1 to 47.4 ppm and 6.99 to 7.42% at ff). The lock
point's own share read 124 s at tt against 92 s in the base run for the same work, so the machine moved by a
third within the hour; paired runs of the first 20 cycles, one after the other on the same cores, give the saving
itself: 17 to 20% of the settling run's CPU at tt (116 against 93 s, 87 against 72 s) and 7% at ff (104 against
96 s, 108 against 100 s), for the same iterations. The bench stays past the plan's 9 and 12 minutes.

Other settings of the settling run, measured over its first 20 cycles from the tt run's start (design failures,
Loop):

- ``xtrtol=2`` with the ideal codes: 20,500 Newton iterations against 24,629, FB edges within 0.17 ps; over the
  whole run at tt (the bench at commit 479a0c2) settle_cpu_s 597 and cpu_s 717 (11.9 minutes), 45,153 time
  points, 6.7738 ps, 38.295 ppm, 4.0198%, with REF edges within 0.16 ps and FB edges within 0.35 ps. At ff it
  moved FB edges by up to 0.54 ps in 20 cycles, against 0.22 ps for a step bound of 90 ps and 0.33 ps for trap
  against gear, and by up to 0.70 ps (median 0.27 ps) over the whole run (49,345 time points against 62,381, a
  hand run from the ff run's start). The whole bench at ff with it (commit 835b3b0 with ``set xtrtol=2``, ``taskset -c 4``) read
  13.4726 ps, 45.683 ppm and 7.2831%, settle_cpu_s 793 and cpu_s 986, inside the spread of earlier runs. The
  deck now sets 2.
- ``xtrtol`` of 3 and 7: 18,482 and 13,162 iterations, FB edges moved by up to 0.41 and 2.2 ps. Not kept.
- ``chgtol`` of 1e-15 and 1e-14: the step collapsed at the first REF edge. 3e-16: 18,476 iterations with the
  drivers, FB edges within 0.41 ps. 2e-16 with ``xtrtol=2``: 17,102, and the whole run collapsed 526 ns in.
- FB cleared on REF's falling ramp by a second pulse source: 19,956 iterations against 20,500. Not kept.

The quad bench since the CI run of a627aa7. At ff it took 10.9 CPU minutes against 6.2 at tt in that run, since
its runs there take 200 steps a period against 100; no run collapsed or was taken again. Two cuts take what the
step leaves (notes on quadrature spacing, Seed operating points and aligned starts):

- A seed's operating point starts Newton from the nominal point (commit f839e9e).
- The nominal run ends at a crossing of phase 0, and each seed's run ends after its last edge pair's fifth
  period (commit ed54feb). This takes a seed's run from 1.645 ns to 1.5775 ns at ff and 1.585 ns at tt.

We ran ``signoff sim`` quad on one core (``taskset -c 6``), base commit 5cf166e and the change one after the
other, on the schematic. The figures of a commit repeat to the last digit from run to run. The lock point is
the same work in every row, and it read 42 to 79 CPU s, so the machine's speed moved by more than the cuts. The
parts that changed are the firmer measure:

- the seeds' operating points fell from 22.1 and 22.3 CPU s to 2.5 to 3.3 at ff, and from 7.4 to 2.2 at tt;
- the seeds' runs simulate 4.1% less time at ff and 3.6% less at tt.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 14 14 12 14

   * - Corner, commit
     - Lock point (CPU s)
     - Nominal run
     - 31 operating points
     - 30 seeds' runs
     - Bench CPU
     - spacing_3sigma_ps
   * - ff, 5cf166e
     - 58.3
     - 12.8
     - 22.3
     - 416.4
     - 511
     - 2.491
   * - ff, f839e9e
     - 70.4
     - 15.1
     - 3.0
     - 402.0
     - 491
     - 2.491
   * - ff, ed54feb
     - 68.5
     - 15.6
     - 3.3
     - 405.2
     - 493
     - 2.493
   * - ff, 5cf166e
     - 78.6
     - 19.4
     - 22.1
     - 433.0
     - 555
     - 2.491
   * - ff, ed54feb
     - 51.1
     - 12.6
     - 2.7
     - 381.5
     - 449
     - 2.493
   * - tt, 5cf166e
     - 49.2
     - 10.1
     - 7.4
     - 228.7
     - 296
     - 2.329
   * - tt, ed54feb
     - 42.2
     - 7.2
     - 2.2
     - 228.3
     - 301
     - 2.375

Scaled to the CI run's readings, the two cuts take about 40 CPU s at ff and 15 s at tt: 0.7 and 0.3 of its 10.9
and 6.2 minutes. That is an estimate, not a run. The bench stays past the plan's 6 minutes at ff, where the seeds
at 200 steps take four fifths of it. The tt figure moved by 0.046 ps, and per-seed edge pairs by up to 0.20 ps.
That is 100 steps' own error from another start: at 400 steps both starts agree within 0.005 ps.

Lock point and the core's CPU
-----------------------------

Every bench that runs the loop first finds its lock point at the corner (``bench/lockpoint.py``). The band
search at the 0.50 VDD tap is as before. One run of the ring then adds the points 50 mV either side of mid
window, and the preset goes where the quadratic through the three points crosses the target. One run of the
ring at the preset checks it, and a secant step follows only while the frequency left exceeds 2 mV times the
gain. The gain is the quadratic's tangent at the preset, and the pump's unit comes from its DC sweep as before.
At commit 77b6b11 the curve held nine points over the whole window (noise: five), and the gain came from the
quadratic on the three around lock.

What each bench takes from the lock point:

- core and power: the band, the preset and the pump code; the gain acts only through the code;
- loop: the same, and the curve for the settling run's behavioural ring and for the model, both piecewise
  linear and flat beyond the points, which now span mid window ± 50 mV with the preset between;
- noise: the band, the preset, the gain and the pump code at N = 16.

The loop bench at tt with the new lock point (``signoff sim``, commit 3d1bb51) read lock_phase 6.75 ps,
lock_freq 36.3 ppm and agree_pct 4.10%, against 6.72 ps, 36.5 ppm and 4.11% in the CI run of 58a5cb0, with
band 24, preset 0.34872 V and code 14. Its settling run kept VCTRL between 0.343 and 0.353 V, inside the
curve's 0.30 to 0.40 V. It took 1,174 CPU seconds, of which the lock point 113 and the settling run 1,055. The
noise bench's gain moved, since its five-point curve had read it off lock (notes on the random jitter
estimate).

We ran the core and power benches with ``signoff sim`` on a machine whose eight cores were shared with other
jobs, at commit 77b6b11 (before) and at 3d1bb51 (after). The same run of the ring read from 19.6 to 35.8 CPU
seconds from one bench to the next there, so the simulated time is the measure that the change moves, and each
CPU figure is as read. The pump's sweep, the first run and the front end's start of the runs before are wall
times of one-thread runs.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Part of the core bench
     - tt, before
     - tt, after
     - ss, before
     - ss, after
   * - ring's start run, bands 0 and 63 at the window's low end
     - 5.68 ns, 31.4 s
     - 5.68 ns, 19.6 s
     - 5.68 ns, 23.7 s
     - 5.68 ns, 21.0 s
   * - band search, six runs
     - 10.62 ns, 57.2 s
     - 10.62 ns, 40.3 s
     - 10.94 ns, 53.6 s
     - 10.94 ns, 47.5 s
   * - curve
     - 8 points, 7.12 ns, 40.5 s
     - 2 points, 2.51 ns, 9.2 s
     - 8 points, 7.19 ns, 26.3 s
     - 2 points, 2.53 ns, 11.5 s
   * - preset, one run
     - 1.74 ns, 10.0 s
     - 1.74 ns, 5.7 s
     - 1.76 ns, 8.0 s
     - 1.76 ns, 8.1 s
   * - pump's DC sweep
     - 16.4 s
     - 11.5 s
     - 10.8 s
     - 10.9 s
   * - first run, 125 °C
     - 16.7 s
     - 12.2 s
     - 41.1 s
     - 22.9 s
   * - front end's start
     - 5.5 s
     - 3.3 s
     - 5.3 s
     - 10.7 s
   * - main run
     - 48.8 ns, 1,156 s
     - 48.8 ns, 952 s
     - 48.7 ns, 1,010 s
     - 48.7 ns, 950 s
   * - whole bench (``core.cpu_s``)
     - 1,334 s
     - 1,054 s
     - 1,179 s
     - 1,082 s

The figures held: 0 wrong counts and signs at both corners; at tt band 24, preset 0.34872 V and code 14, and
2,321 ppm before and 2,320 after; at ss band 14 and code 19, the preset 0.33008 V before and 0.33006 V after,
and 3,456 ppm before and 3,466 after. The gain read 5.800 and 5.805 GHz/V at tt, 5.574 and 5.546 at ss, the
tangent now taken at the preset rather than at the quadratic's root, and from points 50 mV apart where the
nine points at ss lie 45.6 mV apart.

The preparation's ring time fell from 25.2 to 20.6 ns at tt and from 25.6 to 20.9 ns at ss, by 18%, which is
2 to 3% of the core bench. The main run takes 86 to 90% of it: it steps at its 2 ps bound throughout, 24,460
steps at tt and 24,401 at ss, and 3,234 and 3,175 of them come before the aligned DIVCLK edge (the ring's
start, the divider's first count from power-up, at 2.38 ns at tt, then one count to 6.41 ns). The power bench
is the same run with five cycles: at tt it read 705 CPU seconds before and 709 after, of which the preparation
118 s, the first run 16 s, the front end's start 4 s and the main run 570 s (26.7 ns, 13,389 steps, 3,366
before the aligned edge), and the same figures, 2.378 mW in all, 1.293 of it the ring and 0.692 the logic.
Neither the ten cycles nor the five may shrink, and the plan names neither the 2 ps bound nor the start before
the aligned edge as a cut, so the core stays near its 15 minutes at tt and power stays over its 6.

A trial of the pump at three points: the pump's DC sweep with two steps over the window in place of twenty
took 35.6 CPU seconds against 15.9 (both at tt, run by hand in a copy of the core bench's sweep folder), since
each large step needs more Newton iterations. The sweep stays at twenty steps.

Speed of the model
------------------

The model bench runs the loop model with the Verilated ``mamvo_ctrl`` at every REF and DIVCLK edge, and its six
temperature ramps of 8.25 M reference cycles each took most of its own CPU. Commit e48bc52 changes three things
and leaves the RTL as it is (notes on the loop model, Speed):

- the control library evaluates each falling edge with the next edge, two or three evaluations a cycle in
  place of four;
- the library is compiled with ``-O3 -fno-semantic-interposition`` in place of ``-O2``;
- the loop's stepping functions run without numba's reference counts, and the band and pump tables are built
  again only when the band or code changes.

We ran each figure at commit 28fac98 (before) and on the tree of commit e48bc52 (after), on cores 2 and 3 of
the design machine while a CI run and another worker used the others. The load average is the one-minute
figure at the start and end of each run. All speeds come from the model.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Before, 28fac98
     - After, e48bc52
   * - ``taskset -c 2 make bench-model``
     - 0.588 M cycles a second, ramp 14.0 CPU s; load 4.1 to 4.5
     - 1.17, 1.19 and 1.04 M, ramp 7.1, 6.9 and 7.9 CPU s; load 4.7 to 5.9
   * - ``bench/model_speed.py`` of each commit in turn, three times each, core 2
     - 0.443, 0.429 and 0.426 M
     - 0.999, 1.024 and 1.005 M; load 4.6 to 5.5 over the six
   * - ``signoff sim`` model at tt, cores 2 and 3: speed over the ramps
     - 0.59 M
     - 1.18 M
   * - the same: CPU in the bench and model, in ngspice, whole bench
     - 115 s, 136 s, 251 s; load 4.5 to 5.6
     - 66 s, 167 s, 233 s; load 5.4 to 5.6
   * - the library alone in the loop's order of calls, DIVCLK after and between REF's edges in turn
       (callgrind)
     - 2,771 instructions a cycle
     - 1,743

Every figure line of the model bench at tt is the same before and after: the five locks with their bands,
codes, VCTRL, gains and lock times, the bandwidth and margin rows with the pump's low and high codes, the four
spur runs, and the six ramps with their bands, VCTRL spans, flags and spans held. The fit files ring.json and
pump.json are the same byte for byte. Only the speed and CPU lines moved. ngspice ran the same six simulations
both times, so its rise from 136 to 167 s is the machine's load. The logic bench (``signoff sim`` logic) also
printed the same lines before and after, and ``python3 -m pytest -q tests`` passed, 608 tests in 286 s on core 2.

We checked the library in two more ways. A driver that loads the library of each commit side by side gave the
same result from every call over 3,000 random sequences (40.8 M calls: DIVCLK before, between or after REF's
edges, falling edges sometimes left to the next call, slips of zero or two edges, APB reads, whole REF cycles
and ``ctrl_div_run``). The same driver against a library that evaluates a pending REF fall after the DIVCLK rise
in place of with it differed within 22,000 calls, and so did ``tests/test_ctrl_lib.py``. A run of the loop model
with five cold starts to lock, 500,000 ramp cycles with every record kept and a spur-like run on the logic's
ratios gave the same state, records and phases to the last bit before and after.

Of the library's 1,743 instructions a cycle, about a quarter is Verilator's own work in each ``eval()`` (a mutex
and a thread-local message queue), which the public interface does not let us skip. The evaluations alone take
it from 2,771 to 2,131, and ``-fno-semantic-interposition`` to 1,769 at ``-O2``, since every call between the
library's own functions went through the PLT before. These made no difference and are left out:

- Verilator's ``-O3``, ``--x-assign fast`` and ``--x-initial fast``: the generated evaluation is the same
  (``--x-assign fast`` is the default, and ``--x-initial fast`` only changes the constructor's initial values);
- ``-fno-plt`` and ``-flto``: about 1% fewer instructions, less than the scatter of the timings;
- numba inlining of the stepping functions into their callers: the ramp ran slower.

The plan's 5 M cycles a second is 200 ns a cycle. After the change the logic and the loop's events take about
half of a cycle each, near 400 to 500 ns apiece on this machine, so neither alone reaches it. Since commit
dffe550 the library leaves out ``eval()``'s wrapper, and the logic takes about two fifths of a cycle (CPU of the
sign-off run, Model bench).
