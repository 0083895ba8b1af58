* a cut-down stage for the noise bench's parsing
.subckt mamvo_vco_stage INP INN OUTP OUTN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 EN VDD VSS
Rhead_diode PHEAD PDIODE {2174*rscale} m=1
Nhead SOURCE_UP PHEAD VDD VDD pmos_lvt l=40n nfin=960
Nrise_p OUTP INN SOURCE_UP VDD pmos_lvt l=40n nfin=64
Nfall_p OUTP INN SOURCE_P VSS nmos_lvt l=40n nfin=64
Rtune_p DEGEN_P VSS {250*rscale} m=2
Nload_p VSS OUTP VSS VSS nmos_lvt l=40n nfin=8
Ncap0_p BANK0_P OUTP BANK0_P VSS nmos_lvt l=40n nfin=10
Nband0_p BANK0_P BAND0 VSS VSS nmos_lvt l=20n nfin=4
Nband1_p BANK1_P BAND1 VSS VSS nmos_lvt l=20n nfin=8
Cwire8 SOURCE_P VSS {cwire} m=1
.ends
.subckt mamvo_ring VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 EN PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N VDD VSS
xstage0 PH3N PH3P PH0P PH0N VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 EN VDD VSS mamvo_vco_stage
xstage1 PH0P PH0N PH1P PH1N VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 VDD VDD VSS mamvo_vco_stage
xstage2 PH1P PH1N PH2P PH2N VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 VDD VDD VSS mamvo_vco_stage
xstage3 PH2P PH2N PH3P PH3N VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 VDD VDD VSS mamvo_vco_stage
.ends
