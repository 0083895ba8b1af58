* GATES
.subckt mamvo_div_inv A Y VDD VSS nfin=2
Np Y A VDD VDD pmos_lvt l=20n nfin={nfin}
Nn Y A VSS VSS nmos_lvt l=20n nfin={nfin}
.ends

.subckt mamvo_div_nand2 A B Y VDD VSS
Npa Y A VDD VDD pmos_lvt l=20n nfin=2
Npb Y B VDD VDD pmos_lvt l=20n nfin=2
Nna Y A stack VSS nmos_lvt l=20n nfin=2
Nnb stack B VSS VSS nmos_lvt l=20n nfin=2
Cstack stack VSS {cwire}
.ends

.subckt mamvo_div_nand3 A B C Y VDD VSS
Npa Y A VDD VDD pmos_lvt l=20n nfin=2
Npb Y B VDD VDD pmos_lvt l=20n nfin=2
Npc Y C VDD VDD pmos_lvt l=20n nfin=2
Nna Y A stack1 VSS nmos_lvt l=20n nfin=3
Nnb stack1 B stack2 VSS nmos_lvt l=20n nfin=3
Nnc stack2 C VSS VSS nmos_lvt l=20n nfin=3
Cstack1 stack1 VSS {cwire}
Cstack2 stack2 VSS {cwire}
.ends

.subckt mamvo_div_nor2 A B Y VDD VSS
Npa stack A VDD VDD pmos_lvt l=20n nfin=3
Npb Y B stack VDD pmos_lvt l=20n nfin=3
Nna Y A VSS VSS nmos_lvt l=20n nfin=2
Nnb Y B VSS VSS nmos_lvt l=20n nfin=2
Cstack stack VSS {cwire}
.ends

* Static latch, transparent while G is low
.subckt mamvo_div_latch D G Q VDD VSS
xgate G gate_b VDD VSS mamvo_div_inv nfin=1
Npass store G D VDD pmos_lvt l=20n nfin=2
Nnass store gate_b D VSS nmos_lvt l=20n nfin=2
xfwd store store_b VDD VSS mamvo_div_inv nfin=2
xout store_b Q VDD VSS mamvo_div_inv nfin=2
Npk1 keep_p store_b VDD VDD pmos_lvt l=20n nfin=1
Npk2 store gate_b keep_p VDD pmos_lvt l=20n nfin=1
Nnk2 store G keep_n VSS nmos_lvt l=20n nfin=1
Nnk1 keep_n store_b VSS VSS nmos_lvt l=20n nfin=1
Cgate gate_b VSS {cwire}
Cstore store VSS {cwire}
Cstore_b store_b VSS {cwire}
Ckeep_p keep_p VSS {cwire}
Ckeep_n keep_n VSS {cwire}
.ends

* Static master-slave flip-flop on the rising edge of CK
.subckt mamvo_div_dff D CK Q VDD VSS
xck1 CK clock_b VDD VSS mamvo_div_inv nfin=1
xck2 clock_b clock VDD VSS mamvo_div_inv nfin=1
Npm master CK D VDD pmos_lvt l=20n nfin=1
Nnm master clock_b D VSS nmos_lvt l=20n nfin=1
xm master master_b VDD VSS mamvo_div_inv nfin=1
Npmk1 master_p master_b VDD VDD pmos_lvt l=20n nfin=1
Npmk2 master clock_b master_p VDD pmos_lvt l=20n nfin=1
Nnmk2 master clock master_n VSS nmos_lvt l=20n nfin=1
Nnmk1 master_n master_b VSS VSS nmos_lvt l=20n nfin=1
Nps slave clock_b master_b VDD pmos_lvt l=20n nfin=1
Nns slave clock master_b VSS nmos_lvt l=20n nfin=1
xs slave Q VDD VSS mamvo_div_inv nfin=2
Npsk1 slave_p Q VDD VDD pmos_lvt l=20n nfin=1
Npsk2 slave clock slave_p VDD pmos_lvt l=20n nfin=1
Nnsk2 slave clock_b slave_n VSS nmos_lvt l=20n nfin=1
Nnsk1 slave_n Q VSS VSS nmos_lvt l=20n nfin=1
Cclock_b clock_b VSS {cwire}
Cclock clock VSS {cwire}
Cmaster master VSS {cwire}
Cmaster_b master_b VSS {cwire}
Cmaster_p master_p VSS {cwire}
Cmaster_n master_n VSS {cwire}
Cslave slave VSS {cwire}
Cslave_p slave_p VSS {cwire}
Cslave_n slave_n VSS {cwire}
.ends

* CHAIN
* Counting from the input edge that raises mod1 (DIVCLK), each cell reads its P bit at the edge that ends its MODOUT
* pulse: cell 0 at the second edge, cell 1 at 2 + P0, cell 2 at 2 + P0 + 2*P1 and cell 3 at most at the ninth.
* EXT acts at the first clock of cells 2 and 3 in a count and on the MODIN of cells 1 and 2 from the fourth edge.
* All of them read a register that loads P and EXT on the rising edge of mod1, about 20 ps ahead of DIVCLK. P and EXT
* may therefore change at any time from one DIVCLK rising edge to 40 ps before the next, and the count that starts
* at that next edge uses them.
.subckt mamvo_div FIN P0 P1 P2 P3 EXT0 EXT1 DIVCLK VDD VSS
x0 FIN p0_held mod1 out0 mod0 VDD VSS mamvo_div23
x1 out0 p1_held modin1 out1 mod1 VDD VSS mamvo_div23
x2 clock2 p2_held modin2 out2 mod2 VDD VSS mamvo_div23
x3 clock3 p3_held VDD out3 mod3 VDD VSS mamvo_div23

* OUTPUT AND LOAD CLOCK
* mod1 also feeds cell 0, which must see it within one input period, so one small inverter takes it off the net.
* The DIVCLK driver has 6 fins for the 15 fF load.
xdiv1 mod1 mod1_b VDD VSS mamvo_div_inv nfin=2
xdiv2 mod1_b DIVCLK VDD VSS mamvo_div_inv nfin=6
xload mod1_b load VDD VSS mamvo_div_inv nfin=2

* RATIO REGISTER
xreg0 P0 load p0_held VDD VSS mamvo_div_dff
xreg1 P1 load p1_held VDD VSS mamvo_div_dff
xreg2 P2 load p2_held VDD VSS mamvo_div_dff
xreg3 P3 load p3_held VDD VSS mamvo_div_dff
xreg4 EXT0 load ext0_held VDD VSS mamvo_div_dff
xreg5 EXT1 load ext1_held VDD VSS mamvo_div_dff

* EXTENSION
* EXT = 10 counts as 11, since cell 3 is bypassed whenever either bit is set.
xbyp3 ext0_held ext1_held bypass3_b VDD VSS mamvo_div_nor2
xbyp3i bypass3_b bypass3 VDD VSS mamvo_div_inv
xmodin2 mod3 bypass3 modin2_b VDD VSS mamvo_div_nor2
xmodin2i modin2_b modin2 VDD VSS mamvo_div_inv
xmodin1 mod2 ext1_held modin1_b VDD VSS mamvo_div_nor2
xmodin1i modin1_b modin1 VDD VSS mamvo_div_inv

* BYPASS CLOCK GATES
* A bypassed cell runs on until it reaches the state that starts a count (MODOUT high, FOUT low) and then
* stops there, so it counts right when the extension lets it go. Cell 2 also waits for cell 3, which it clocks.
* Each enable is latched while the clock it gates is low, so no gate cuts a pulse.
xout3i out3 out3_b VDD VSS mamvo_div_inv nfin=1
xwait3 mod3 out3_b wait3_b VDD VSS mamvo_div_nand2
xwait3i wait3_b wait3 VDD VSS mamvo_div_inv nfin=1
xrun3 bypass3 wait3 run3 VDD VSS mamvo_div_nand2
xlatch3 run3 out2 enable3 VDD VSS mamvo_div_latch
xgate3 out2 enable3 clock3_b VDD VSS mamvo_div_nand2
xgate3i clock3_b clock3 VDD VSS mamvo_div_inv nfin=3
xout2i out2 out2_b VDD VSS mamvo_div_inv nfin=1
xwait2 mod2 out2_b wait2_b VDD VSS mamvo_div_nand2
xwait2i wait2_b wait2 VDD VSS mamvo_div_inv nfin=1
xrun2 ext1_held wait2 wait3 run2 VDD VSS mamvo_div_nand3
xlatch2 run2 out1 enable2 VDD VSS mamvo_div_latch
xgate2 out1 enable2 clock2_b VDD VSS mamvo_div_nand2
xgate2i clock2_b clock2 VDD VSS mamvo_div_inv nfin=3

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
Cmodin1_b modin1_b VSS {cwire}
Cmodin2_b modin2_b VSS {cwire}
Cclock2 clock2 VSS {cwire}
Cclock3 clock3 VSS {cwire}
Cclock2_b clock2_b VSS {cwire}
Cclock3_b clock3_b VSS {cwire}
Cmod1_b mod1_b VSS {cwire}
Cload load VSS {cwire}
Cp0 p0_held VSS {cwire}
Cp1 p1_held VSS {cwire}
Cp2 p2_held VSS {cwire}
Cp3 p3_held VSS {cwire}
Cext0 ext0_held VSS {cwire}
Cext1 ext1_held VSS {cwire}
Cbypass3 bypass3 VSS {cwire}
Cbypass3_b bypass3_b VSS {cwire}
Cout3_b out3_b VSS {cwire}
Cout2_b out2_b VSS {cwire}
Cwait3 wait3 VSS {cwire}
Cwait3_b wait3_b VSS {cwire}
Cwait2 wait2 VSS {cwire}
Cwait2_b wait2_b VSS {cwire}
Crun3 run3 VSS {cwire}
Crun2 run2 VSS {cwire}
Cenable3 enable3 VSS {cwire}
Cenable2 enable2 VSS {cwire}
.ends
