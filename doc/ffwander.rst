Wandering spurs in the feedforward model
========================================

The divider is steered by a modified MASH 1-1-1 whose third stage feeds back its quantization error delayed by one
and by two samples. We show here, in a discrete-time model, that this removes the wandering spurs that the standard
MASH 1-1-1 produces once the phase detector and pump bend the accumulated quantization error. The model follows
Mai and Kennedy, *Wandering Spurs in MASH-Based Fractional-N Frequency Synthesizers* (section 2.2.2 for the
feedforward model, section 2.3.3 for the polynomial nonlinearity, section 4.3 for the mechanism and section 6.3.1.2
for the modified stage).

Model
-----

``model/mash.py`` holds both modulators as integer recursions with M = 2^20, one sample a reference cycle:

- Stage 1 accumulates the fraction from s1[0], stage 2 accumulates e1[n] plus the LSB dither d[n], and stage 3
  accumulates e2[n]. The modified stage 3 adds e3[n-2] to its feedback, so its carry can be 2.
- The output is y = y1 + (1 - z^-1) y2 + (1 - z^-1)^2 y3, within -3 to +4 for the standard modulator and within the
  design bound of -5 to +6 for the modified one.
- The dither bits come from the same 23-bit LFSR as ``rtl/mamvo_mash.sv`` (x^23 + x^18 + 1, reset seed 0x5A5A5A,
  bit 22 taken before each shift). The fraction may be a constant or one word a sample.

``model/ffwander.py`` forms the accumulated quantization error eacc[n], the sum of y[k] - x[k]/M over k < n, and
passes it through the memoryless nonlinearity eacc + 0.03 eacc^2. The loop's low-pass shaping is left out, because
it scales a spur and the noise beside it alike and so does not change which peaks stand out. The analysis band stops
at 20 MHz, four loop bandwidths.

``model/spectrogram.py`` is the measurement, and it is product code:

- The spectrogram takes Hann-windowed periodograms of windows of 1,024 samples (4.1 µs), 256 samples apart, with
  each window stamped at its centre.
- The floor of each bin is its median over all windows. A peak counts when it stands 10 dB above its bin's floor.
  A fixed spur sits in its own floor, so it never counts as a peak.
- Peaks are linked from window to window along their fitted rate. A track counts when it spans at least six
  windows, moves at least four bins and keeps within 0.75 bin of a straight line. Its rate is the slope of that line.

The fundamental wander rate at a small fraction X is X/M of the sample rate per sample (section 5.1.1 of the book).
At X = 3 this is 178.8 MHz/ms, so the spur crosses 3 bins within one window. Longer windows smear it below the
threshold. The tracker follows up to 3 bins a hop, so it finds fundamental events only for X up to
about 12.

Results
-------

Every figure below comes from the model. Unless stated otherwise, each run covers 2M samples (8.4 ms at 250 MHz,
one period of the standard modulator at an odd fraction), with s1[0] = 1 and the LSB dither on.

The bench ``ffwander`` (``signoff sim signoff/mamvo.toml ffwander``, run folder
``build/signoff/mamvo.sim.ffwander/spec/ffwander/tt``) prints the first row. It takes about 4 s of CPU.
``python3 -m model.ffwander --fraction F`` gave the other rows.

=============================================  ===============  ===============
Drive                                          Standard tracks  Modified tracks
=============================================  ===============  ===============
X = 3 (bench figures)                          31               0
X = 3, s1[0] = 0                               29               0
X = 3, dither off                              31               0
X = 1                                          17               0
X = M/4 + 1                                    44               0
X = M/2                                        615              0
X = M - 3 (word just below an integer)         30               0
Triangular spread, 0.5% down at 31.25 kHz      0                0
=============================================  ===============  ===============

At X = 3, 16 of the 31 standard tracks run at the fundamental rate, averaging ±178.6 MHz/ms against the predicted
178.8 MHz/ms, and stand 11.5 to 17.1 dB above the floor. They form the vee of each event, once every M/3 samples
(1.4 ms). The remaining tracks are pieces of the same lines near the band edge, plus fainter events, 1.1 to 3.2
times as fast, that fall about halfway between the main events. The modified modulator gives no track in any row.

With the spread drive, the word sweeps 21 LSB a cycle and stays near the integer for only a few cycles. Neither
modulator shows a track at this window. Spurs of the spread itself are left to the model's spectrogram row.

Tests
-----

``tests/test_mash_model.py`` checks the modulators against known facts:

- The mean output equals X/M.
- The output range stays within the bounds above.
- Each stage follows its recursion.
- Without dither at an odd fraction, the modified modulator's period is 6M against the standard's 2M (checked at
  M = 2^8).
- The LFSR repeats after 2^23 - 1 bits.
- The standard modulator's tracks run at X/M within 2%, and the modified modulator has none.

``tests/test_spectrogram.py`` checks the measurement:

- It recovers the rate of a synthetic chirp in noise within 2%, which also catches a doubled rate or a swapped sign.
- It picks the stronger of two chirps in both orders.
- It gives no track for a fixed spur in noise.
- It rejects an empty, truncated or garbled waveform file and a waveform that is too short, not finite or not
  uniformly sampled.
