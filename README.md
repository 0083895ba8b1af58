# Mamvo

Mamvo is a spread-spectrum quadrature clock generator for a DRAM interface: a type-II charge-pump fractional-N PLL that makes 4.0 GHz (3.2 to 4.8 GHz) from a 250 MHz reference, with a triangular 0.5% downspread at 31.25 kHz. It is designed at transistor level on ASAP7 low-threshold FinFETs at 0.7 V ±5% over −40 to 125 °C, as a pre-layout design on predictive models. The divider is steered by a modified MASH 1-1-1 (M = 2^20, LSB dither, third stage fed back with its quantization error delayed by one and two samples), which removes the wandering spurs that near-integer words give a standard MASH (Mai and Kennedy, *Wandering Spurs in MASH-Based Fractional-N Frequency Synthesizers*, sections 6.3.1.2 and 7.2.5).

```
            +------+  UP/DN  +--------+ icp  +------+ VCTRL +------------------+  8 phases  +--------+  CLK_I, CLK_Q
  REF ----->| PFD  |-------->| pump + |----->| RC   |------>| 4-stage diff.    |----------->| d2s +  |--------------->
  250 MHz   | +rst |         | replica|      | loop |       | ring, cap bank   |            | output |
            | delay|         | bias   |      |filter|       | BAND[5:0], EN    |            | buffers|
            +------+         +--------+      +------+       +------------------+            +--------+
               ^ FB             ^ ICP[5:0]     ^ FORCE,FSEL          | phase 1 (d2s)
               |                |              |                     v
               |   +------------+--------------+-----+       +------------------+
               +---| logic (SystemVerilog)           |<------| 2/3 TSPC chain   |
       DIVCLK  |   | modified MASH, ratio map        | P,EXT | with range ext.  |
               |   |                                 |------>| 4 to 31          |
               |   +---------------------------------+       +------------------+
               +--------------------------------------------------------- DIVCLK
```

## Results

RESULTS_TABLE

## Use

The project needs the sign-off command `signoff` (installed on the design machines, not part of this repository), ngspice 45 with the OSDI BSIM-CMG model, xschem, Icarus Verilog, Verilator and the ASAP7 kit under `$PDK_ROOT`. Only the last line of `signoff run`, `SIGNOFF PASS`, is signed off; `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Run the lock of the whole loop at the typical corner:

    make all && signoff sim signoff/mamvo.toml loop --corner tt

Run the tests:

    make test

`bash .ci/run` installs what the project uses, builds, runs the tests and signs off every configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics (xschem), netlisted by make into build/spice |
| spice/ | hand-written SPICE above the leaves: ring, divider chain, core; the control window |
| rtl/ | synthesisable SystemVerilog: modified MASH, ratio map |
| bench/ | the bench script (one mode a bench of signoff/mamvo.toml), its ngspice decks and the co-simulation harnesses |
| model/ | the Python model: modulators, spectrogram, feedforward wandering-spur model |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| tests/ | pytest tests of the measurement code, RTL bench; tests/cases holds inputs that the project wrote |
| doc/ | design notes, design review, failures |
