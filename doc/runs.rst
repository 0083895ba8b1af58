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
     - Not run to the end. The loop bench's ten transistor cycles at tt took 17.5 CPU seconds per simulated ns
       (936 s for 53.5 ns with its operating-point and start runs), so 220 cycles would take about 3.9 CPU hours.
       That is why CI uses the two-run form.
   * - ``loop-preset-ss``
     - The settling run at ss with VCTRL preset 10 and 5 mV below and above lock.
     - Band 4, gain 5.54 GHz/V, preset 0.3272 V, pump code 13. With the preset 10 mV low, 5 mV low and 5 mV
       high the settling run gave 7.57, 0.80 and 18.2 ps and 62.6, 20.6 and 65.4 ppm, all inside the lock rows'
       limits. The 10 mV high case did not finish: the session's own 50-minute time-out on the command stopped
       it, so it has no figure.
   * - ``model-tables``
     - The model bench's ring runs and the pump's bit currents at tt, ss and ff, written to
       ``model/tables/mamvo_corners.json`` for the logic bench.
     - Written and committed, 482 CPU s. Band 0 and band 63 at the 0.50 VDD tap (model fit of the schematic):
       6.20 and 2.23 GHz at tt, 4.60 and 1.35 GHz at ss, 8.76 and 4.01 GHz at ff; pump code 28 gives 27.6, 22.9
       and 36.5 µA.
   * - ``bench-model``
     - One 33 ms ramp of the loop model at 4.0 GHz through the Verilated logic, with a ring and pump of the
       plan's figures.
     - 1.0 to 1.2 million reference cycles a second on one core of a loaded machine; the logic and the loop's
       events each take 300 to 600 ns of a cycle.
