Registers
=========

The register block of ``mamvo_ctrl`` is an APB slave on REF. Every access is a whole word at a word-aligned byte
address. PADDR[5:2] selects the word and PADDR[1:0] is ignored. PREADY is always high, so a transfer takes its
setup and access cycles and no more. Read data is taken in the setup cycle. Addresses 0x28 to 0x3C are reserved:
they read 0 and ignore writes. Bits not listed read 0.

.. list-table::
   :header-rows: 1
   :widths: 9 12 8 10 61

   * - Address
     - Field
     - Bits
     - Reset
     - Meaning
   * - 0x00
     - start
     - [0]
     - 0
     - Calibrate and lock while high. Low returns the sequencer to idle with EN, CPEN low.
   * - 0x00
     - spread
     - [1]
     - 0
     - Spread enable. The downspread starts once lock is declared.
   * - 0x00
     - dither
     - [2]
     - 1
     - LSB dither of the MASH.
   * - 0x00
     - seed
     - [3]
     - 1
     - s1[0], taken by the first MASH sample after reset or hold.
   * - 0x00
     - hold
     - [4]
     - 0
     - Integer mode: the MASH is held cleared and the ratio is Nint.
   * - 0x00
     - clear
     - [5]
     - 0
     - Status clear, self-clearing, reads 0. Clears the loss-of-lock flag and leaves the error state.
   * - 0x04
     - Nint
     - [4:0]
     - 16
     - Integer part of N, 12 to 19. The ratio map clamps each ratio to 4 to 31.
   * - 0x08
     - X
     - [19:0]
     - 0
     - Fraction of N in units of 2^-20.
   * - 0x0C
     - depth
     - [19:0]
     - 83,886
     - Spread depth in LSB of X, 0.5% at N = 16.
   * - 0x0C
     - half period
     - [31:20]
     - 1,000
     - Half of the triangle in DIVCLK cycles / 4 (4,000 cycles, an 8,000-cycle period). 0 disables spreading.
   * - 0x10
     - band
     - [5:0]
     - 32
     - Band code used while the band override is on.
   * - 0x10
     - icp
     - [11:6]
     - 28
     - Pump code used while the pump override is on.
   * - 0x10
     - band override
     - [12]
     - 0
     - BAND follows the band field, and the band search is skipped.
   * - 0x10
     - icp override
     - [13]
     - 0
     - ICP follows the icp field. The trim still counts and checks the target, but raises no saturation error.
   * - 0x10
     - bypass
     - [14]
     - 0
     - Calibration bypass: after the bias start the sequencer goes straight to pump on.
   * - 0x14
     - D0
     - [15:0]
     - 97
     - Count difference between the 0.41 and 0.59 taps for the reference gain K0 = 3 GHz/V at 0.7 V
       (K0·0.18·0.7 V·1,024·4 ns/16 = 96.8).
   * - 0x14
     - ICP0
     - [21:16]
     - 28
     - Pump code for K0 at N = 16.
   * - 0x18
     - state
     - [3:0]
     - 0
     - Sequencer state, read only (see the notes on the logic).
   * - 0x18
     - error code
     - [7:4]
     - 0
     - Error code, read only. Kept after start falls, cleared by a status clear or the next start.
   * - 0x18
     - band
     - [13:8]
     - 32
     - BAND as driven, read only.
   * - 0x18
     - icp
     - [19:14]
     - 28
     - ICP as driven, read only.
   * - 0x18
     - locked, lol, error
     - [20], [21], [22]
     - 0
     - The flags as driven, read only.
   * - 0x1C
     - COUNT_MID
     - [15:0]
     - 0
     - Read only: DIVCLK count of the kept band at the 0.50 tap.
   * - 0x20
     - COUNT_LOW
     - [15:0]
     - 0
     - Read only: last count at the 0.41 tap.
   * - 0x24
     - COUNT_HIGH
     - [15:0]
     - 0
     - Read only: last count at the 0.59 tap.

The counts are DIVCLK cycles over 1,024 REF cycles with the modulator held at N = 16, so the target count is
round(64·N) for N = Nint + X/2^20. The trim sets ICP = round(ICP0·(N/16)·D0/(COUNT_HIGH − COUNT_LOW)).

``mamvo_ctrl`` has four parameters, RESET_CTRL, RESET_NINT, RESET_FRAC and RESET_OVERRIDE, that set the reset
values of the CTRL bits [4:0], Nint, X and OVERRIDE. The chip keeps the defaults above. The co-simulation
harnesses use them to start the modulator on a given word without APB accesses.
