Long runs
=========

Runs that take longer than a sign-off bench may are make targets. Each runs on its own at one corner, from the
corner's entry in ``signoff/mamvo.limits.toml``, and its result is recorded here, failures too. All figures
come from schematics.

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
     - Band 4, gain 5.54 GHz/V, preset 0.3272 V, pump code 13. With the preset 10 mV high, 5 mV high, 5 mV low
       and 10 mV low the settling run gave 24.3, 16.8, 2.23 and 4.71 ps and 101.2, 61.9, 15.2 and
       52.8 ppm. The 10 mV high case misses both lock rows (20 ps, 100 ppm); the others meet them.
       The signed phase errors are −24.3, −16.8, −2.23 and +4.71 ps against −9.42 ps with the preset
       within 2 mV, as the design failures explain (Loop, "Preset off lock at ss"). An earlier cut of the
       bench gave 7.57, 0.80 and 18.2 ps and 62.6, 20.6 and 65.4 ppm at 10 mV low, 5 mV low and 5 mV high,
       and its 10 mV high case did not run to its end. The four runs took 2,184 CPU seconds.
