Mamvo datasheet
===============

Mamvo is a spread-spectrum quadrature clock generator for a DRAM interface. It makes a 4.0 GHz clock, tunable
from 3.2 to 4.8 GHz, from a 250 MHz reference, as a type-II charge-pump fractional-N PLL on ASAP7 low-threshold
FinFETs at 0.7 V ±5% from −40 to 125 °C. It is a pre-layout design on predictive models.

- Quadrature outputs CLK_I and CLK_Q, each a differential pair, from alternate stages of a four-stage
  differential ring.
- 64 bands of a capacitor bank, chosen by a binary band search at start-up, and a bandwidth trim that sets the
  pump current from the ring's gain counted at two control voltages.
- Modified MASH 1-1-1 modulator with modulus 2^20 and LSB dither, whose third stage also feeds back its
  quantization error delayed by two samples. It removes the wandering spurs that a standard MASH shows when the
  spread drives the word through an integer.
- Triangular downspread of 0.5% at 31.25 kHz.
- Lock and loss-of-lock detection, an APB register block and a status word.

Block diagram
-------------

The analog core (``mamvo_core``) holds the PFD, the pump with its bias, the loop filter, the ring, the phase
buffers, the output buffers and the divider. The control logic (``mamvo_ctrl``) runs the start-up sequence with
its calibration, and the spread profile and modulator that steer the divider.

.. code-block:: text

                  +-----+  UP, DN  +--------+  Icp  +---------+  VCTRL  +--------------+  PH0, PH2  +----------+
     REF ----+--->| PFD |--------->| pump   |------>| RC      |-------->| 4-stage ring |----------->| d2s and  |--> CLK_IP, CLK_IN
     250 MHz |    |     |          | and    |       | filter  |         | 64 bands     |            | output   |--> CLK_QP, CLK_QN
             |    +-----+          | bias   |       | and tap |         |              |            | buffers  |
             |       ^             +--------+       | ladder  |         +--------------+            +----------+
             |       |                 ^            +---------+            ^         | PH1
             |       | DIVCLK          | ICP,            ^ FORCE,          | BAND,   v
             |       |                 | CPEN            | FSEL            | EN   +-------------+
             |       +-----------------|-----------------|-----------------|------| d2s and 2/3 |
             |       |                 |                 |                 |      | chain, 4 to |<--+
             |       |                 |                 |                 |      | 31          |   |
             |       v                 |                 |                 |      +-------------+   | P, EXT
             |    +--+-----------------+-----------------+-----------------+------------------------+--+
             +--->| mamvo_ctrl   registers, sequencer, band search, trim, lock detector (REF)          |
     APB <------->|              spread profile, modified MASH 1-1-1, ratio map to P and EXT (DIVCLK)  |--> LOCKED, LOL, ERROR
                  +------------------------------------------------------------------------------------+

The PFD compares REF with DIVCLK. Its UP and DN pulses steer the pump into the second-order RC filter
(R1 = 6.4 kΩ, C1 = 28 pF, C2 = 1.2 pF). VCTRL tunes the ring within the band that BAND selects, and FORCE ties
VCTRL and C1's node to a ladder tap at 0.41, 0.50 or 0.59 of VDD while the logic calibrates. Every phase of the
ring drives one d2s on each side, so all eight carry the same load. Phase 0 feeds the I outputs, phase 2 the Q
outputs and phase 1 the divider. The divider counts 4 to 31 and loads its ratio code on DIVCLK, which also
clocks the logic's modulator and spread profile.

Normal operation
----------------

After reset the logic holds the ring off (EN low), the pump off (CPEN low) and VCTRL forced to the middle tap.
Software writes Nint and X for the wanted ratio N = Nint + X/2^20, sets the spread bit if spreading is wanted,
and sets start. The sequencer then runs on its own:

- bias start, with EN high for 1 µs;
- band search at the 0.50 VDD tap, seven counts of DIVCLK over 1,024 REF cycles and one on the neighbouring
  band, keeping the band nearer the target;
- bandwidth trim, counts at the 0.41 and 0.59 VDD taps and ICP = round(ICP0·(N/16)·D0/(COUNT_HIGH − COUNT_LOW));
- pump on with FORCE released, then lock after 16 windows of 64 REF cycles within one count;
- spreading on, if enabled, and locked operation with loss-of-lock watch.

In the model bench's cold starts at every corner of the CI run of 739948d, lock was declared 12,026 to 12,035
REF cycles (48 µs) after start. A calibration that cannot succeed ends in the error state with a code in the status
register (DIVCLK stopped, target outside the band, pump code out of range, or no lock within 100 windows).

Pins
----

The analog core, ``mamvo_core`` (``spice/mamvo_core.spice``):

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Function
   * - REF
     - in
     - 250 MHz reference to the PFD
   * - CLK_IP, CLK_IN
     - out
     - I clock, differential, from ring phase 0 through a d2s and an output buffer; each drives 15 fF
   * - CLK_QP, CLK_QN
     - out
     - Q clock, differential, from ring phase 2 through a d2s and an output buffer; each drives 15 fF
   * - DIVCLK
     - out
     - divided clock, to the PFD and to the logic's div_clk
   * - P[3:0], EXT[1:0]
     - in
     - division ratio, loaded on DIVCLK: EXT = 00 counts 16 + P, 01 counts 8 + P[2:0], 11 counts 4 + P[1:0]
   * - BAND[5:0]
     - in
     - capacitor bank code; a higher code is slower
   * - ICP[5:0]
     - in
     - pump current code, about 1 µA a step, following VDD over the bias resistor
   * - CPEN
     - in
     - pump enable
   * - FORCE
     - in
     - ties VCTRL and C1's node to the ladder tap that FSEL selects
   * - FSEL[1:0]
     - in
     - ladder tap: 00 0.50, 01 0.41, 10 0.59 of VDD
   * - EN
     - in
     - bias and ring enable; while low, stage 0's outputs are held apart so that the ring starts on release
   * - VDD, VSS
     - supply
     - 0.7 V ±5%

The control logic, ``mamvo_ctrl`` (``rtl/mamvo_ctrl.sv``). Its analog controls and divider code connect to the
core's pins of the same names, and its clocks are REF and DIVCLK.

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Pin
     - Direction
     - Function
   * - ref_clk
     - in
     - REF; clocks the registers, sequencer, calibration and lock detector
   * - div_clk
     - in
     - DIVCLK; clocks the spread profile, the modulator and the ratio map
   * - rst_n
     - in
     - asynchronous reset, active low, released through a synchroniser in each domain
   * - psel, penable, pwrite
     - in
     - APB select, enable and write
   * - paddr[5:0]
     - in
     - APB byte address; bits 1:0 are ignored
   * - pwdata[31:0]
     - in
     - APB write data
   * - prdata[31:0]
     - out
     - APB read data
   * - pready
     - out
     - APB ready, always high
   * - band[5:0], icp[5:0]
     - out
     - to BAND and ICP
   * - cpen, force_vctrl, fsel[1:0], en
     - out
     - to CPEN, FORCE, FSEL and EN
   * - p[3:0], ext[1:0]
     - out
     - to P and EXT, registered on DIVCLK
   * - locked
     - out
     - lock declared
   * - lol
     - out
     - loss of lock seen since calibration or the last status clear (sticky)
   * - error
     - out
     - calibration failed; the code is in the status register

Registers
---------

Every access is a whole word at a word-aligned address, and PREADY is always high. Addresses 0x28 to 0x3C read 0
and ignore writes, as do bits not listed. The register notes give each field in full.

.. list-table::
   :header-rows: 1
   :widths: 8 12 36 12 32

   * - Address
     - Name
     - Fields
     - Reset
     - Meaning
   * - 0x00
     - CTRL
     - start [0], spread [1], dither [2], seed [3], hold [4], clear [5]
     - 0x0000000C
     - Calibrate and lock while start is high. Spread enables the downspread after lock. Dither is the MASH's
       LSB dither and seed its s1[0]. Hold is integer mode. Clear clears the loss-of-lock flag and the error
       state, and reads 0.
   * - 0x04
     - NINT
     - Nint [4:0]
     - 0x00000010
     - Integer part of N, 12 to 19.
   * - 0x08
     - FRAC
     - X [19:0]
     - 0x00000000
     - Fraction of N in units of 2^−20 (238 Hz of output at 250 MHz).
   * - 0x0C
     - SPREAD
     - depth [19:0], half period [31:20]
     - 0x3E8147AE
     - Depth 83,886 LSB of X (0.5% at N = 16). Half period in DIVCLK cycles / 4, 1,000 for an 8,000-cycle
       period. A half period of 0 disables spreading.
   * - 0x10
     - OVERRIDE
     - band [5:0], icp [11:6], band override [12], icp override [13], bypass [14]
     - 0x00000720
     - Band 32 and pump code 28, used while their overrides are set. Bypass skips calibration.
   * - 0x14
     - TRIM
     - D0 [15:0], ICP0 [21:16]
     - 0x001C0061
     - Count difference between the trim taps at the reference gain of 3 GHz/V (97), and the pump code for it at
       N = 16 (28).
   * - 0x18
     - STATUS
     - state [3:0], error code [7:4], band [13:8], icp [19:14], locked [20], lol [21], error [22]
     - 0x00072000
     - Read only. Sequencer state and error code, the band and pump code as driven, and the flags.
   * - 0x1C
     - COUNT_MID
     - count [15:0]
     - 0x00000000
     - Read only. DIVCLK count of the kept band at the 0.50 tap.
   * - 0x20
     - COUNT_LOW
     - count [15:0]
     - 0x00000000
     - Read only. Last count at the 0.41 tap.
   * - 0x24
     - COUNT_HIGH
     - count [15:0]
     - 0x00000000
     - Read only. Last count at the 0.59 tap.

The reset values were read back over APB from the Verilated ``mamvo_ctrl`` after its reset.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply VDD
     - 0.665
     - 0.70
     - 0.735
     - V
   * - Temperature
     - −40
     - 25
     - 125
     - °C
   * - Reference frequency
     -
     - 250
     -
     - MHz
   * - Output frequency
     - 3.2
     - 4.0
     - 4.8
     - GHz
   * - Ratio N = Nint + X/2^20
     - 12.8
     - 16
     - 19.2
     -
   * - Spread, triangular downspread
     -
     - 0.5
     -
     - %
   * - Spread frequency (8,000 reference cycles a period)
     -
     - 31.25
     -
     - kHz
   * - Load on each clock output
     -
     - 15
     -
     - fF

Every figure below is taken at one of three corners. A corner moves devices, supply, temperature and passives
together. The passives are ideal with ±20% spread: rscale multiplies every resistor and cscale every capacitor.
Every local net carries an estimated wire load (cwire). Threshold mismatch, 15 mV sigma for one fin and falling
with the square root of the fin count, enters two rows as fixed seeds of offsets, quadrature (30 seeds on the
ring, phase converters and output buffers) and static_phase_error_mismatch (ten seeds on the PFD, pump and bias),
and will enter phase_step once the phase select is built. The spur row applies 8% pump mismatch in the model.
Every other row, static_phase_error among them, comes from matched devices.

.. list-table::
   :header-rows: 1
   :widths: 10 12 10 12 10 10 36

   * - Corner
     - Devices
     - VDD (V)
     - Temperature (°C)
     - rscale
     - cscale
     - Meaning
   * - tt
     - typical
     - 0.70
     - 25
     - 1.0
     - 1.0
     - typical everything
   * - ss
     - slow
     - 0.665
     - 125
     - 1.2
     - 1.2
     - slow devices at low supply and hot, with passives 20% high
   * - ff
     - fast
     - 0.735
     - −40
     - 0.8
     - 0.8
     - fast devices at high supply and cold, with passives 20% low

The crossed cases, which move passives against devices and temperature against process, were run outside the
sign-off run and are given under model and schematic figures below.

Electrical characteristics
--------------------------

Every row of the specification, at each corner, from the sign-off run that the table names. The state comes from
the sign-off command's own verdict. Figures marked schematic come from the schematics with estimated wire loads
(cwire = 0.15 fF), since nothing is drawn on ASAP7. The model rows come from the loop model fitted to the
schematic benches at the corner, random jitter is an estimate from simulated sensitivities and device noise,
the logic rows come from the RTL, the flow rows from the logic's routed layout, and the power row from the
schematic of the core with the logic's share from the routed layout (notes on power). Where a bench is not built in the run,
or gave no figure at a corner, the table says so and gives the bench's own reason beneath it.

.. include:: datasheet_figures.rst

Loop bandwidth is the open-loop unity-gain frequency of the linearized loop with the sampling delay, and the phase
margin is read there.

static_phase_error is read at pump code 28, the loop design's Icp0, at both ends of the control window.
static_phase_error_mismatch is read at the code that the trim sets at N = 16 at the corner (15, 16 and 15 at tt,
ss and ff), with VCTRL at 0.50 VDD.
In both benches REF and FB reach the PFD through equal two-inverter bench drivers.

The spur row is missed at every corner and stands among the open items with its three attempts. The figure is a
detection bound, as the next section explains.

Model and schematic figures that bind nothing
---------------------------------------------

Jitter with spreading on
~~~~~~~~~~~~~~~~~~~~~~~~

We ran the loop model at 4.0 GHz (N = 16, X = 0, dither on, s1[0] = 1) with the modulator and the spread profile
acting through the Verilated ``mamvo_ctrl``, after a cold start through the band search and trim. The ring and
pump fits come from the model bench's own runs at tt, and the pump has no mismatch. The ring's phase, taken at
every REF edge over 8 spread periods (64,000 reference cycles, 256 µs), is compared with an ideal clock that
follows the programmed profile. The profile's place in its period is the one nearest the logic's counts. The
same run with spreading off compares the ring with a clock at exactly 16 times the reference. The mean gap is a
fixed phase and is left out, and the timing is the phase over 4.0 GHz.

These are model figures from the make target ``jitter-spread-tt`` at commit eb6ab8f (notes on runs, Long runs),
which took 121 CPU seconds.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Figure at tt (model)
     - Spreading on
     - Spreading off
   * - RMS timing error (ps)
     - 8.35
     - 8.21
   * - Peak timing error (ps)
     - 30.2
     - 30.5
   * - RMS of each spread period (ps)
     - 8.30 to 8.41
     - 8.12 to 8.39
   * - Part that repeats each spread period, RMS (ps)
     - 3.38
     - 2.94
   * - Band, pump code
     - 24, 15
     - 24, 15

Nearly all of it is the modulator's quantization, which the loop passes up to its crossover. The linear loop
of the model (``model.loop.open_loop``) at the model bench's lock point for N = 16 at tt in the CI run of
739948d (6.03 GHz/V, 14.8 µA), with the modified third stage's shaping (1 − z^−1)(1 − z^−1 − z^−2) on a white
quantization of 1/12 cycle², gives 7.5 ps. The spread adds about 1.5 ps in root sum of squares (8.35 against 8.21 ps). The
part that repeats each period carries the quantization's remainder over 8 periods (8.21/√8 = 2.9 ps, as with
spreading off), and less that it leaves 1.7 ps, which is the loop's tracking error on the triangle's ramps.

The random jitter row is taken in integer mode with the modulator held, so it leaves this part out. If the two
are independent, the root sum of squares with the random jitter estimate at tt (3.26 ps from 10 kHz to 125 MHz,
noise bench in the CI run of 28fac98) gives about 9.0 ps rms with spreading on and 8.8 ps with it off. This is
an estimate, and it binds nothing. The model's phase is sampled at the reference rate, so it covers the same
band up to 125 MHz, and its record reaches down to 4 kHz.

Spur margins
~~~~~~~~~~~~

The spur row takes the ring's phase at the reference rate with 8% pump mismatch, in 20 µs spectrogram windows,
over two spread periods and 2^21 cycles at each of X = 1, M/4 + 1 and M/2 with s1[0] = 1. No window of any
case holds a narrow peak. The figure is therefore the detection bound, the highest floor of any bin plus the
15 dB threshold, and any spur lies below it. Model figures of the model bench in the CI run of 739948d, in
dBc:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14

   * - Case (model)
     - tt
     - ss
     - ff
   * - spread profile, two periods
     - −29.6
     - −30.4
     - −28.0
   * - X = 1
     - −28.8
     - −29.3
     - −27.1
   * - X = M/4 + 1
     - −28.8
     - −29.3
     - −27.3
   * - X = M/2
     - −28.7
     - −29.7
     - −27.2
   * - spur row, margin to −35 dBc
     - −6.3
     - −5.7
     - −7.9
   * - stretch row, margin to −45 dBc
     - −16.3
     - −15.7
     - −17.9

The floor is the modified MASH's second-order shaped quantization through the loop. Its median follows the
linear loop's prediction within 0.5 dB from 8 to 30 MHz, and its highest bins reach about −44 dBc near 10 to
15 MHz. Three filter changes gained at most 2.2 dB and each
missed a bandwidth or phase margin row at ss, so meeting the row needs a change of architecture (notes on runs,
Spur row).

Margins under doubled wire loads
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Nothing is drawn on ASAP7, so every bench with corners was run again with the wire load of every local net
doubled to 0.3 fF, in the sweep of commit ad8a034 against the CI run of 739948d (notes on doubled wire loads).
No row changed its verdict. The pump was then sized for threshold matching, and only the pfdcp bench ran again
at 0.3 fF, at commit 9448437: its two rows give that run against the CI run of 9448437, and every other row comes
from the earlier sweep with the first-cut pump. The table gives each row at its worst corner, and at the corner
where it moved most where that is another. The model rows come from the
model, the random jitter from the noise estimate, and the rest from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 26 14 10 14 14 22

   * - Row
     - Limit
     - Corner
     - 0.15 fF
     - 0.3 fF
     - Source
   * - range_high
     - ≥ 4.8 GHz
     - ss
     - 5.24
     - 5.08
     - schematic
   * - band_overlap
     - ≥ 20%
     - ff
     - 83.4
     - 81.1
     - schematic
   * - bandwidth_low
     - ≥ 3.75 MHz
     - tt
     - 4.95
     - 4.99
     - model
   * - bandwidth_low
     - ≥ 3.75 MHz
     - ff
     - 5.50
     - 5.15
     - model
   * - bandwidth_high
     - ≤ 6.25 MHz
     - ff
     - 5.53
     - 5.53
     - model
   * - phase_margin
     - ≥ 55°
     - ss
     - 60.8
     - 60.9
     - model
   * - random_jitter
     - ≤ 5 ps
     - ss
     - 3.83
     - 3.88
     - estimate
   * - spur
     - ≤ −35 dBc
     - ff
     - −27.1
     - −27.3
     - model
   * - ramp_window
     - ≥ 0 mV
     - ss
     - 156
     - 155
     - model
   * - quadrature
     - ≤ 3 ps
     - ff
     - 2.52
     - 2.50
     - schematic
   * - static_phase_error
     - ≤ 20 ps
     - ss
     - 6.56
     - 10.4
     - schematic
   * - static_phase_error_mismatch
     - ≤ 20 ps
     - tt
     - 10.0
     - 16.9
     - schematic
   * - lock_phase
     - ≤ 20 ps
     - ff
     - 13.5
     - 8.74
     - schematic
   * - lock_phase
     - ≤ 20 ps
     - ss
     - 1.46
     - 5.53
     - schematic
   * - lock_frequency
     - ≤ 100 ppm
     - ff
     - 46.7
     - 47.9
     - schematic
   * - lock_core_frequency
     - ≤ 5000 ppm
     - ss
     - 3455
     - 3708
     - schematic
   * - model_agreement
     - ≤ 20%
     - ff
     - 6.99
     - 6.71
     - schematic against model

The static phase error rows and the top of the range at ss move most. Under mismatch the error rises from
10.0 to 16.9 ps at tt, 9.2 to 15.5 ps at ss and 9.2 to 11.6 ps at ff. The divider, ramp and lock count rows keep
their zeros, and the core has no figure at ff at either load. At 0.8 of the ring bench's figures, the most that
an extracted ring is known to keep, the fastest band at ss would reach only 4.06 GHz at 0.3 fF against 4.8 GHz.
This binds nothing, but a drawn ring would need about 18% more speed in band 0 at ss.

Crossed corners
~~~~~~~~~~~~~~~

Each block's shortest bench ran at four crossed cases in the sweep of commit 9448437, on the schematic with
estimated wire loads (notes on crossed corners). Every row passes in every case. The model rows were not run
there.

.. list-table::
   :header-rows: 1
   :widths: 26 12 14 16 14 14

   * - Row (schematic)
     - Limit
     - ss, −40 °C
     - ff, 125 °C, 0.665 V
     - ss, passives 0.8
     - ff, passives 1.2
   * - range_low (GHz)
     - ≤ 3.2
     - 2.07
     - 2.59
     - 2.54
     - 2.19
   * - range_high (GHz)
     - ≥ 4.8
     - 5.13
     - 6.77
     - 6.22
     - 5.99
   * - band_overlap (%)
     - ≥ 20
     - 85.7
     - 82.2
     - 81.7
     - 84.5
   * - divider_counts
     - 0
     - 0
     - 0
     - 0
     - 0
   * - static_phase_error (ps)
     - ≤ 20
     - 4.58
     - 4.23
     - 8.12
     - 1.47
   * - static_phase_error_mismatch (ps)
     - ≤ 20
     - 14.4
     - 7.88
     - 13.6
     - 19.2
   * - lock_phase (ps)
     - ≤ 20
     - 3.65
     - 2.31
     - 7.04
     - 9.93
   * - lock_frequency (ppm)
     - ≤ 100
     - 29.2
     - 48.3
     - 47.8
     - 24.3
   * - model_agreement (%)
     - ≤ 20
     - 4.05
     - 5.21
     - 8.51
     - 3.89

The tightest figure is the static phase error under mismatch with fast devices and slow passives (19.2 ps
against 20 ps). There the trim sets code 13, the unit is 0.89 µA, and the error with matched devices is already
−9.3 ps, against −0.7 ps at ff with its own passives and code 15. In our runs at ff with code 13 that offset
followed rscale, not cscale, and twice the current in the dump buffer or the replica amplifier, or four times
their capacitors, moved it by at most 0.4 ps. We have not traced it further.

Plots
-----

.. image:: plots/tuning_tt.png

The ring's tuning at tt, every eighth band over the control window with the three taps marked, from the tuning
run of commit b6e4776 (``make tuning``, schematic). The covers at ss and ff beside it come from the ring bench in
the CI run of 739948d.

.. image:: plots/lock_tt.png

The loop bench's settling run at tt in the CI run of 9448437, with the PFD, bias, pump and filter on the
schematic and the ring and divider behavioural, fitted to their benches at tt. The phase error is shown at the
PFD and with the modulator's quantization taken out, and the shaded cycles give the lock rows.

.. image:: plots/phase_noise_tt.png

The phase noise at tt of the noise bench in the CI run of 9448437, in integer mode with the modulator held. It
is an estimate from the schematic's simulated sensitivities and device noise, with each source's share.

.. image:: plots/ctrl_layout.png

The routed layout of ``mamvo_ctrl`` (``make layout-plot``, from the final GDS of ``make flow`` at commit e503c85;
its settings and constraints are unchanged since then), through the kit's stock OpenROAD flow on the ASAP7
cells: 50.9 by 50.9 µm, 961 µm² of cells at 44%, no router violations, and the slacks of the table above
(notes on the logic's layout).
