Ring bench
==========

The ring bench (``bench/mode_ring.py``, mode ``ring``) measures the four-stage ring with one d2s and output buffer
on every phase, as the core loads it: the cover at the 0.50 VDD tap, band overlap and steps, span, the lock band's
gain and power at 4.0 GHz, and its drift over temperature. Each run holds band and VCTRL segments in one
transient from equal outputs; settling counts periods of the slowest bound in the run and each window two periods
of the segment's own bound.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 14 50 12 12

   * - Run
     - Segments
     - ns at tt
     - Step at tt (ps), after
   * - start
     - band 63, then band 0, at the window's low end, from a guess; they bound every later run
     - 5.68
     - 4.17
   * - bands
     - the carry pairs and both end bands at the three taps, the end bands also at the window's high end
     - 32.8
     - 2.58
   * - search
     - the bands next to 4.0 GHz inside the bracket that the bands run leaves, one run each, at the 0.50 tap
     - 1.71 to 1.74 each, two at tt
     - 3.87
   * - lock
     - the lock band at 9 VCTRL points over the window
     - 7.89
     - 3.87
   * - drift
     - the lock band at the lock VCTRL, one run at −40 °C and one at 125 °C
     - 1.74 each
     - 3.87

Where the CPU goes
------------------

At tt on commit 745bfd6 the bench took 296 CPU s: start 35.2, bands 169.2, search 32.9, lock 39.3 and the two
drift runs 8.8 and 9.3. No run ran twice. The bands run holds 38 segments and 12,977 time points, 63% of its
time in the windows, 5% in the settling after the start and 19% in the five waits after bits turn off, which is
the fewest that its bands allow in one run. Its step comes from band 0's bound and hits the step limit at nearly
every point. The other runs step longer, and there the truncation error with ``trtol=1`` rejects steps at most
edges: rerunning the lock run of tt with ``rusage`` gave 2,350 accepted points, 542 rejected and 12,737 Newton
iterations. At ff the lock run rejected 1,174 steps against 2,975 accepted.

The start run takes band 63 first and band 0 after it. With band 0 first the run needs no wait for an off bit's
channel (4.42 ns against 5.68), and band 0 read 0.37% faster at tt and 0.51% at ff, which shortens the fast
bands' bounds by as much. That order moved the lock point at ss by 6 µV, and the core's operating point failed
there, so the start keeps band 63 first (design failures, Loop; notes on runs, Start run and output run).

The search now runs one band at a time inside the bracket that the bands run's twelve bands leave about 4.0 GHz:
two runs at tt and ff, 3.45 ns of ring time against 8.40 ns for the seven bands that the binary search might have
visited at tt, with the same lock band and figures (notes on runs, CPU of the sign-off run).

Step limit
----------

We took the lock run's deck of ff (commit 745bfd6, band 36, 9 points) outside the bench at three steps:

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 14 14 30

   * - Step (ps)
     - CPU s
     - Accepted
     - Rejected
     - Iterations
     - Top point (GHz)
   * - 4.03 (as run)
     - 63.2
     - 2,975
     - 1,174
     - 18,606
     - 5.0425
   * - 3.0
     - 44.6
     - 3,112
     - 752
     - 16,386
     - 5.0455
   * - 2.4
     - 46.1
     - 3,396
     - 308
     - 15,427
     - 5.0510

The ring's edges, not its period, set the step at which a rejection costs more than the points it saves, and they
follow band 0's speed from corner to corner. No run now steps longer than band 0's bound over 50, which is 3.87
ps at tt and 3.07 ps at ff, and the bands run keeps 75 steps of its fastest bound. The start run, before any bound
is known, is unchanged.

A first trial held the step to band 0's bound over 60 (3.22 ps at tt). At tt the search run took 35.7 CPU s for
2,742 points and the lock run 37.4 for 2,590, no better than before, while kvco_ghz_per_v moved from 6.246 to
6.353 and drift_pct from 0.625 to 0.669; we kept 50.

Figures and CPU
---------------

Before is commit 745bfd6, after is commit c538080; every figure is from the schematic with estimated wire loads,
one run at each corner, one after the other. The machine was shared, and its load moves the CPU of a run by half
or more: the search run at tt, which the change leaves as it was, wrote the same wave file before and after in
32.9 and 49.5 CPU s, and the start run took 35.2 and 18.8. The CPU below therefore cannot show a change of 10%;
the points of each run and the lock deck's runs above can.

.. list-table::
   :header-rows: 1
   :widths: 24 12 12 12 12 12 12

   * - Figure
     - tt before
     - tt after
     - ss before
     - ss after
     - ff before
     - ff after
   * - fmin_ghz (limit ≤ 3.2)
     - 2.472
     - 2.472
     - 2.1415
     - 2.1415
     - 2.9193
     - 2.9193
   * - fmax_ghz (limit ≥ 4.8)
     - 6.3252
     - 6.3252
     - 5.2405
     - 5.2405
     - 7.8828
     - 7.8828
   * - overlap_min_pct (limit ≥ 20)
     - 84.839
     - 84.839
     - 84.725
     - 84.725
     - 83.423
     - 83.423
   * - step_max_pct
     - 2.6133
     - 2.6133
     - 2.4152
     - 2.4152
     - 2.8266
     - 2.8266
   * - lock_band
     - 24
     - 24
     - 14
     - 14
     - 36
     - 36
   * - lock_vctrl_v
     - 0.3537
     - 0.3532
     - 0.3356
     - 0.3356
     - 0.3658
     - 0.3657
   * - kvco_ghz_per_v
     - 6.246
     - 6.231
     - 6.015
     - 6.015
     - 5.528
     - 5.516
   * - lock_span_pct
     - 37.35
     - 37.36
     - 35.01
     - 35.01
     - 36.29
     - 36.31
   * - span_min_pct
     - 37.17
     - 37.17
     - 34.83
     - 34.83
     - 36.29
     - 36.31
   * - lock_power_mw
     - 1.301
     - 1.301
     - 0.8988
     - 0.8988
     - 2.018
     - 2.018
   * - drift_pct
     - 0.6246
     - 0.627
     - 2.524
     - 2.524
     - 3.07
     - 2.992
   * - CPU s: start, bands (unchanged)
     - 35.2, 169.2
     - 18.8, 146.9
     - 19.5, 137.2
     - 23.2, 176.5
     - 28.5, 132.2
     - 44.2, 162.7
   * - CPU s: search, lock, drift
     - 32.9, 39.3, 18.1
     - 49.5, 52.0, 22.4
     - 8.8, 18.7, 10.6
     - 15.8, 32.3, 14.1
     - 58.0, 59.7, 23.4
     - 53.8, 53.3, 25.3
   * - bench CPU s
     - 296
     - 290
     - 195
     - 263
     - 302
     - 340

At ff the search, lock and drift runs took 3,708, 3,085 and 1,275 points against 3,521, 2,975 and 1,196, and
the search and lock runs' CPU fell by 7 and 11% and the drift runs' rose by 8%, while the unchanged
runs rose by 23 to 55%.

At tt only the lock and drift runs changed, from 4.10 to 3.87 ps, with 2,394 and 1,045 points against 2,350 and
1,027. At ss band 0's bound over 50 is 4.70 ps, longer than every run's step, so nothing changed: the two runs
wrote the same wave files in 195 and 263 CPU s. The figures moved by at most 0.5 mV of lock_vctrl_v, 0.24% of
kvco_ghz_per_v and 0.08 points of drift_pct, the size of the step's own error in the lock deck's runs above; the
three locked rows (range_low, range_high, band_overlap) read the same to every printed digit and hold at every
corner.

The bench stays above its budget of 3 CPU minutes a corner. The bands run is most of it, and it already runs at
its step limit with the fewest waits after bits turn off. Splitting it by speed, so that the slow bands step
longer, gives 5 to 10% fewer points by our count of the layout at tt, before the extra start that each run
needs; we did not run it.
