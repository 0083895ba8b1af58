* CHAIN
* Counting from the input edge that raises mod1 (DIVCLK), each cell reads its P bit at the edge that ends its MODOUT
* pulse: cell 0 at the second edge, cell 1 at 2 + P0, cell 2 at 2 + P0 + 2*P1 and cell 3 at most at the ninth.
* EXT acts at the first clock of cells 2 and 3 in a count and on the MODIN of cells 1 and 2 from the fourth edge.
* All of them read a register that loads P and EXT on the rising edge of mod1, ahead of DIVCLK. P and EXT
* may therefore change at any time from one DIVCLK rising edge to 40 ps before the next, and the count that starts
* at that next edge uses them.
.subckt mamvo_div FIN P0 P1 P2 P3 EXT0 EXT1 DIVCLK VDD VSS
x0 FIN p0_held mod1 out0 mod0 VDD VSS mamvo_div23
x1 out0 p1_held modin1 out1 mod1 VDD VSS mamvo_div23
x2 clock2 p2_held modin2 out2 mod2 VDD VSS mamvo_div23
x3 clock3 p3_held VDD out3 mod3 VDD VSS mamvo_div23

* OUTPUT AND LOAD CLOCK
* mod1 also feeds cell 0, which must see it within one input period, so small first stages take it off the net.
* The register's clock leads DIVCLK, so that P and EXT may change at DIVCLK itself.
xdivclk mod1 DIVCLK VDD VSS mamvo_div_driver
xload1 mod1 mod1_b VDD VSS mamvo_div_inv
xload2 mod1_b load VDD VSS mamvo_div_inv

* RATIO REGISTER
xreg0 P0 load p0_held VDD VSS mamvo_div_flop
xreg1 P1 load p1_held VDD VSS mamvo_div_flop
xreg2 P2 load p2_held VDD VSS mamvo_div_flop
xreg3 P3 load p3_held VDD VSS mamvo_div_flop
xreg4 EXT0 load ext0_held VDD VSS mamvo_div_flop
xreg5 EXT1 load ext1_held VDD VSS mamvo_div_flop

* EXTENSION
* EXT = 10 counts as 11, since cell 3 is bypassed whenever either bit is set.
xbypass3 ext0_held ext1_held bypass3 VDD VSS mamvo_div_or
xmodin2 mod3 bypass3 modin2 VDD VSS mamvo_div_or
xmodin1 mod2 ext1_held modin1 VDD VSS mamvo_div_or

* BYPASS CLOCK GATES
* A bypassed cell runs on until it reaches the state that starts a count (MODOUT high, FOUT low) and then
* stops there, so it counts right when the extension lets it go. Cell 2 also waits for cell 3, which it clocks.
xwait3 mod3 out3 wait3 VDD VSS mamvo_div_start_state
xrun3 bypass3 wait3 run3 VDD VSS mamvo_div_nand
xgate3 out2 run3 clock3 VDD VSS mamvo_div_clock_gate
xwait2 mod2 out2 wait2 VDD VSS mamvo_div_start_state
xrun2 ext1_held wait2 wait3 run2 VDD VSS mamvo_div_nand3
xgate2 out1 run2 clock2 VDD VSS mamvo_div_clock_gate

* WIRE LOAD
Cmod0 mod0 VSS {cwire}
Cmod1 mod1 VSS {cwire}
Cmod2 mod2 VSS {cwire}
Cmod3 mod3 VSS {cwire}
Cout0 out0 VSS {cwire}
Cout1 out1 VSS {cwire}
Cout2 out2 VSS {cwire}
Cout3 out3 VSS {cwire}
Cmodin1 modin1 VSS {cwire}
Cmodin2 modin2 VSS {cwire}
Cclock2 clock2 VSS {cwire}
Cclock3 clock3 VSS {cwire}
Cmod1_b mod1_b VSS {cwire}
Cload load VSS {cwire}
Cp0 p0_held VSS {cwire}
Cp1 p1_held VSS {cwire}
Cp2 p2_held VSS {cwire}
Cp3 p3_held VSS {cwire}
Cext0 ext0_held VSS {cwire}
Cext1 ext1_held VSS {cwire}
Cbypass3 bypass3 VSS {cwire}
Cwait3 wait3 VSS {cwire}
Cwait2 wait2 VSS {cwire}
Crun3 run3 VSS {cwire}
Crun2 run2 VSS {cwire}
.ends
