Loop model
==========

The model is a reference-rate phase-domain loop (``model/loop.py``). Time moves from event to event: REF edges,
DIVCLK edges and the PFD's resets. Between two events the pump current is constant, so the two capacitor voltages
of the filter follow exactly (the total charge ramps with the current and the voltage across R1 settles with
R1·C1·C2/(C1 + C2)), and the ring's phase gains f(band, mean VCTRL, T) times the time. A DIVCLK edge is the time
at which the ring has counted the ratio that the logic chose, found by Newton's method on the phase. The PFD is a
tristate: each REF edge raises UP unless DN is high, each DIVCLK edge raises DN unless UP is high, and the reset
that ends a pulse adds the fitted reset charge to C2.

The band search, trim, sequencer, lock detector, modulator and spread profile that act on the model are the RTL
itself. ``make model-lib`` builds the Verilated ``mamvo_ctrl`` into ``build/model/libmamvo_ctrl.so``, and the
numba loop calls its C functions through ctypes at every REF and DIVCLK edge in time order. Where the loop does
not feed the logic back (the spur runs, once locked) the counts come from ``ctrl_div_run`` in one call.

The lock detector takes DIVCLK's count on REF's falling edge, so the loop calls REF's two edges apart. The
falling edge comes half a reference period after the rising edge. It changes nothing in the loop, so the loop
calls it just before the first DIVCLK edge or REF rising edge that follows it, and splits no filter span there.
A run that ends on a rising edge leaves its fall to the next run, which places it the same way.

The library sets a falling edge on its pin and evaluates it with the next edge, not on its own. No process of
``mamvo_ctrl`` runs on DIVCLK's falling edge, and REF's falling edge only loads the lock detector's sample of
the DIVCLK count, which no DIVCLK process reads. So a REF fall evaluated together with the DIVCLK rise that
follows it samples the count from before that rise, as it would alone, and a DIVCLK fall can go with any later
edge. A rising edge of a clock whose own fall is still unevaluated evaluates that fall first, and so do APB
accesses and ``ctrl_reset``. A cycle takes two evaluations when its DIVCLK edge comes after REF's fall and
three when it comes between REF's two edges, against four when each edge was evaluated on its own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Function
     - Does
   * - ``ctrl_init()``
     - builds the instance, holds reset for 4 cycles of each clock and runs 2 more after the release
   * - ``ctrl_reset(rst_n)``
     - sets rst_n without clocking
   * - ``ctrl_ref_rise()``
     - REF's rising edge, after any falling edge still pending; returns the packed outputs
   * - ``ctrl_ref_fall()``
     - REF's falling edge, if one is pending; evaluated with the next edge
   * - ``ctrl_ref_edge()``
     - one whole REF cycle, rise and fall at one time, the fall evaluated with the next edge; returns the packed
       outputs
   * - ``ctrl_div_edge()``
     - one DIVCLK cycle, the fall evaluated with the next edge; returns the ratio the divider counts from this
       edge on, or 0 for a code the map never gives
   * - ``ctrl_div_run(count, ratios)``
     - count DIVCLK cycles with no REF edge between them, writing each ratio
   * - ``ctrl_outputs()``
     - band at bit 0, icp at 6, cpen 12, force 13, fsel at 14, en 16, locked 17, lol 18, error 19
   * - ``ctrl_apb_write(address, data)``, ``ctrl_apb_read(address)``
     - one APB access over two whole REF cycles

Fits
----

The model bench re-simulates the ring and the pump at its corner and writes two fit files, ``ring.json`` and
``pump.json``, into its run folder. The model reads them back, and a missing or garbled file stops the bench.
The loop filter's R1, C1 and C2 come from the built netlist of ``mamvo_lf``, times the corner's rscale and cscale.

.. list-table::
   :header-rows: 1
   :widths: 14 44 42

   * - Fit
     - Runs
     - Form
   * - ring
     - Bands 0 and 63 at the window's ends and the 0.41, 0.50 and 0.59 VDD taps; bands 7, 8, 16 and 32 at the
       0.50 tap; bands 0 and 63 at the 0.50 tap at −40 and 125 °C (the corner's own run serves for the end it
       sits at). 18 runs at tt, 16 at ss and ff, each a ring bench point; a band too slow for the point's
       window (band 63 at ss) is run again over two periods of 1 GHz.
     - 1/f = fixed(V) + Σ bit·weight·bank(V). fixed and bank are polynomials through the five points, held on
       their end tangents beyond them. The weights are each bit's share of band 63's bank: binary, corrected by
       the least change that fits bands 7, 8, 16, 32 and 63. Each part has a relative temperature slope about the corner, and a curvature
       where the corner lies between −40 and 125 °C.
   * - pump
     - DC currents of each single-bit code at mid window from the pump bench; one charge run of the PFD, pump and filter at offsets
       of −10 and +10 ps at mid VCTRL, with the reset width from its UP and DN pulses.
     - Up and down current of each bit, held over the window. The charge of a reset is the measured charge less the
       straight-line part that the DC currents give; it holds the reset overlap and the dead zone, is scaled with
       the code's current and held at its end values beyond the measured offsets.

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Figure
     - How it is taken
   * - ``bw_min_mhz``, ``bw_max_mhz``, ``pm_min_deg``
     - Cold start through the logic at N = 12.8, 14.4, 16, 17.6 and 19.2, 3,000 cycles after lock. VCTRL is the
       mean of C1's voltage over the last 1,500, which leaves out the pump's ripple. The open-loop gain
       Icp·Kvco·Z(s)/(N·s)·exp(−s/(2·fref)) uses the fit's tangent Kvco there and the pump's mean current at
       the trimmed code.
   * - ``bw_icp_low_*``, ``bw_icp_high_*``, ``pm_icp_*``
     - The same with the code one step low and one step high through OVERRIDE. Informative, they bind no row.
   * - ``spur_dbc``
     - 8% pump mismatch (up high). Locked at N = 16 with s1[0] = 1, then two spread periods (16,000 cycles)
       and 2^21 cycles at X = 1, M/4 + 1 and M/2. The ring's phase at each REF edge, against the ideal spread
       carrier in the spread case, goes into 5,000-sample Hann windows that overlap by half, each detrended by a
       quadratic. A peak is a bin above both neighbours standing 15 dB over the median of 40 bins on each side,
       read by a parabola in dB (a tone reads within 0.35 dB). The figure is the largest peak, but never less
       than the highest floor plus 15 dB, the least level at which a spur would have shown in every bin.
   * - ``ramp_lol_count``, ``ramp_span_c``, ``ramp_vctrl_margin_mv``
     - Locked with spreading at −40 °C, then 10 °C/ms to 125 °C and back (8.25 million cycles), at N = 12.8, 16
       and 19.2; and the same from 125 °C. Loss-of-lock rises of the RTL's flag, the temperature span covered
       before the first one, and the least distance of VCTRL (at each REF edge, ripple included) to the window.

When the loop cannot calibrate or lock in one group of rows (the logic's error state, or no lock declared),
that group prints no figure, which signoff counts as not measured, and the other groups still print theirs. A
simulation that fails stops the bench.

The ideal spread carrier is found from the counts: the spread profile's offset after k cycles is
floor(depth·k/half), and the place in its period that keeps the counts' phase within a few cycles of the ideal
one is the profile's own.

Speed
-----

``make bench-model`` runs one 33 ms ramp at 4.0 GHz through the logic with a ring and pump of the plan's figures
and prints reference cycles a second. Two things share each cycle about equally: the Verilated logic (two or
three evaluations) and the loop's own events (two filter spans with an exponential each and two or three Newton
steps for the DIVCLK edge). The ramps cannot use ``ctrl_div_run``, because the lock detector must see the REF and
DIVCLK edges interleaved. The notes on runs (Speed of the model) give the figures.

- The stepping functions in ``model/loop.py`` run without numba's reference counts, whose atomic count on each
  array argument of each call took about a third of a ramp's CPU; ``run_logic`` builds the band and pump tables
  again only when the band or pump code changes.
- The library is compiled with ``-O3 -fno-semantic-interposition``; without the latter every call between its
  own functions went through the PLT.
- After the model's first ``eval()``, which runs the initial blocks, the library calls Verilator's generated
  evaluation of the design directly. The wrapper's own work at each call (a lock of its garbage list and a
  flush of the message queue of threaded models, neither of which this design uses) took about a quarter of
  the logic's time. The generated function's name is Verilator 5's.
- Each spur window's floors come from one sorted copy of a bin's 80 neighbours, which takes two values out and
  two in from one bin to the next. It gives the plain median's figures to the last bit, and the four spur runs
  take about a fifth of the time that ``np.median`` over every bin took.

Comparison with the settling run
--------------------------------

``model.loop.step_response`` runs the model from the loop bench's preset: a tuning curve of the ring's band
(scaled to the settling run's own frequency at the preset), the pump fit and its code, the filter at the corner,
the settling run's counts and the reference step. It returns FB minus REF of each reference cycle with the offset
that the counts alone put on each DIVCLK edge taken out, counted from the first edge, for the row
``model_agreement``.

The loop bench runs it after its settling run, from that bench's own runs at the corner and no other bench's
output:

- the ring is the tuning curve of the lock band that the bench measured for its behavioural ring, with the
  preset's own points, scaled to pass through the frequency at the preset;
- the pump holds the DC currents of each bit over the control window from the bench's pump sweep, with no reset
  charge, at the trimmed code;
- the filter is R1, C1 and C2 of the built netlist times the corner's rscale and cscale;
- the counts and the preset are the settling run's, read back from its ``settle.json``, and the step is that
  run's own first FB to REF gap at the PFD, one VCO period plus the reference driver's delay.

The row is the largest gap over the first 100 reference cycles, as a share of the step,

    agree_pct = 100 · max over k < 100 of |e_model[k] − e_settle[k]| / T_VCO,

where T_VCO is the step that the bench asks for and both phase errors take out sum(counts[:k] − N) periods
counted from the first edge. The bench describes the inputs and the cycle of the largest gap on stderr.

