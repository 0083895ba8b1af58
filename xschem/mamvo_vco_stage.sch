v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -400 -580 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} -400 -560 0 0 {name=p_OUTP lab=OUTP}
C {devices/opin.sym} -400 -540 0 0 {name=p_OUTN lab=OUTN}
C {devices/ipin.sym} -400 -520 0 0 {name=p_VCTRL lab=VCTRL}
C {devices/ipin.sym} -400 -500 0 0 {name=p_BAND0 lab=BAND0}
C {devices/ipin.sym} -400 -480 0 0 {name=p_BAND1 lab=BAND1}
C {devices/ipin.sym} -400 -460 0 0 {name=p_BAND2 lab=BAND2}
C {devices/ipin.sym} -400 -440 0 0 {name=p_BAND3 lab=BAND3}
C {devices/ipin.sym} -400 -420 0 0 {name=p_BAND4 lab=BAND4}
C {devices/ipin.sym} -400 -400 0 0 {name=p_BAND5 lab=BAND5}
C {devices/ipin.sym} -400 -380 0 0 {name=p_EN lab=EN}
C {devices/iopin.sym} -400 -360 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -340 0 0 {name=p_VSS lab=VSS}
T {STARVING BIAS} -400 -1100 0 0 0.4 0.4 {}
T {The header gate sits at the PMOS zero-temperature-coefficient point (0.46 V source to gate) and the floor gate just under the NMOS one (0.40 V against 0.44 V), so that the fixed part of each edge holds its current from -40 to 125 C. The VCTRL devices, also under that point, and the unstarved keepers, weaker when hot, offset the rest.} -400 -1070 0 0 0.25 0.25 {}
C {devices/res.sym} 0 -950 0 0 {name=Rhead_top value=\{66e3*rscale\} m=1}
C {devices/lab_pin.sym} 0 -980 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -920 0 1 {name=l2 lab=PHEAD}
T {0.66 of VDD from source to gate} -60 -905 0 0 0.25 0.25 {}
C {devices/res.sym} 0 -850 0 0 {name=Rhead_bottom value=\{34e3*rscale\} m=1}
C {devices/lab_pin.sym} 0 -880 0 1 {name=l3 lab=PHEAD}
C {devices/lab_pin.sym} 0 -820 0 1 {name=l4 lab=VSS}
C {devices/capa.sym} 150 -850 0 0 {name=Chead value=\{50e-15*cscale\} m=1}
C {devices/lab_pin.sym} 150 -880 0 1 {name=l5 lab=PHEAD}
C {devices/lab_pin.sym} 150 -820 0 1 {name=l6 lab=VSS}
T {50 fF: holds PHEAD against the header gate kicks} 90 -805 0 0 0.25 0.25 {}
C {devices/res.sym} 400 -950 0 0 {name=Rfloor_top value=\{43e3*rscale\} m=1}
C {devices/lab_pin.sym} 400 -980 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 400 -920 0 1 {name=l8 lab=NFLOOR}
T {0.57 of VDD} 340 -905 0 0 0.25 0.25 {}
C {devices/res.sym} 400 -850 0 0 {name=Rfloor_bottom value=\{57e3*rscale\} m=1}
C {devices/lab_pin.sym} 400 -880 0 1 {name=l9 lab=NFLOOR}
C {devices/lab_pin.sym} 400 -820 0 1 {name=l10 lab=VSS}
C {devices/capa.sym} 550 -850 0 0 {name=Cfloor value=\{50e-15*cscale\} m=1}
C {devices/lab_pin.sym} 550 -880 0 1 {name=l11 lab=NFLOOR}
C {devices/lab_pin.sym} 550 -820 0 1 {name=l12 lab=VSS}
C {pfet.sym} 900 -900 0 0 {name=Nhead l=40n nfin=256}
C {devices/lab_pin.sym} 920 -930 0 1 {name=l13 lab=SOURCE_UP}
C {devices/lab_pin.sym} 880 -900 0 0 {name=l14 lab=PHEAD}
C {devices/lab_pin.sym} 920 -870 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 920 -900 0 1 {name=l16 lab=VDD}
T {256 fins, shared by both sides: limits the rising edges to about 7 GHz at band 0} 840 -855 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 -900 0 0 {name=Cwire1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 -930 0 1 {name=l17 lab=PHEAD}
C {devices/lab_pin.sym} 1200 -870 0 1 {name=l18 lab=VSS}
C {devices/capa.sym} 1350 -900 0 0 {name=Cwire2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1350 -930 0 1 {name=l19 lab=NFLOOR}
C {devices/lab_pin.sym} 1350 -870 0 1 {name=l20 lab=VSS}
C {devices/capa.sym} 1500 -900 0 0 {name=Cwire3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1500 -930 0 1 {name=l21 lab=SOURCE_UP}
C {devices/lab_pin.sym} 1500 -870 0 1 {name=l22 lab=VSS}
T {DELAY INVERTERS} -400 -700 0 0 0.4 0.4 {}
C {pfet.sym} 0 -500 0 0 {name=Nrise_n l=40n nfin=32}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l23 lab=OUTN}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l24 lab=INP}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l25 lab=SOURCE_UP}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l26 lab=VDD}
T {32 fins, 2x length: low flicker noise, never the limit on the rising edge} -60 -455 0 0 0.25 0.25 {}
C {nfet.sym} 0 -300 0 0 {name=Nfall_n l=40n nfin=32}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l27 lab=OUTN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l28 lab=INP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l29 lab=SOURCE_N}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l30 lab=VSS}
T {32 fins, 2x length} -60 -255 0 0 0.25 0.25 {}
C {nfet.sym} 0 -100 0 0 {name=Ntune_n l=40n nfin=64}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l31 lab=SOURCE_N}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l32 lab=VCTRL}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l33 lab=DEGEN_N}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l34 lab=VSS}
T {64 fins: VCTRL adds falling-edge current, so frequency rises with VCTRL} -60 -55 0 0 0.25 0.25 {}
C {devices/res.sym} 20 80 0 0 {name=Rtune_n value=\{250*rscale\} m=1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l35 lab=DEGEN_N}
C {devices/lab_pin.sym} 20 110 0 1 {name=l36 lab=VSS}
T {250 ohm: straightens the tuning curve near the top of the window} -40 125 0 0 0.25 0.25 {}
C {nfet.sym} 300 -100 0 0 {name=Nfloor_n l=40n nfin=64}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l37 lab=SOURCE_N}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l38 lab=NFLOOR}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l40 lab=VSS}
T {64 fins at 0.57 VDD: the fixed part of the falling edge} 240 -55 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 -300 0 0 {name=Cwire4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l41 lab=SOURCE_N}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l42 lab=VSS}
C {devices/capa.sym} 450 -300 0 0 {name=Cwire5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 -330 0 1 {name=l43 lab=DEGEN_N}
C {devices/lab_pin.sym} 450 -270 0 1 {name=l44 lab=VSS}
C {pfet.sym} 700 -500 0 0 {name=Nrise_p l=40n nfin=32}
C {devices/lab_pin.sym} 720 -530 0 1 {name=l45 lab=OUTP}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l46 lab=INN}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l47 lab=SOURCE_UP}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l48 lab=VDD}
T {32 fins, 2x length: low flicker noise, never the limit on the rising edge} 640 -455 0 0 0.25 0.25 {}
C {nfet.sym} 700 -300 0 0 {name=Nfall_p l=40n nfin=32}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l50 lab=INN}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l51 lab=SOURCE_P}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l52 lab=VSS}
T {32 fins, 2x length} 640 -255 0 0 0.25 0.25 {}
C {nfet.sym} 700 -100 0 0 {name=Ntune_p l=40n nfin=64}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l53 lab=SOURCE_P}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l54 lab=VCTRL}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l55 lab=DEGEN_P}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l56 lab=VSS}
T {64 fins: VCTRL adds falling-edge current, so frequency rises with VCTRL} 640 -55 0 0 0.25 0.25 {}
C {devices/res.sym} 720 80 0 0 {name=Rtune_p value=\{250*rscale\} m=1}
C {devices/lab_pin.sym} 720 50 0 1 {name=l57 lab=DEGEN_P}
C {devices/lab_pin.sym} 720 110 0 1 {name=l58 lab=VSS}
C {nfet.sym} 1000 -100 0 0 {name=Nfloor_p l=40n nfin=64}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l59 lab=SOURCE_P}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l60 lab=NFLOOR}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l62 lab=VSS}
T {64 fins at 0.57 VDD: the fixed part of the falling edge} 940 -55 0 0 0.25 0.25 {}
C {devices/capa.sym} 1000 -300 0 0 {name=Cwire6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 -330 0 1 {name=l63 lab=SOURCE_P}
C {devices/lab_pin.sym} 1000 -270 0 1 {name=l64 lab=VSS}
C {devices/capa.sym} 1150 -300 0 0 {name=Cwire7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1150 -330 0 1 {name=l65 lab=DEGEN_P}
C {devices/lab_pin.sym} 1150 -270 0 1 {name=l66 lab=VSS}
T {CROSS-COUPLED KEEPERS} -400 200 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=Nkeep_rise_n l=20n nfin=24}
C {devices/lab_pin.sym} 20 270 0 1 {name=l67 lab=OUTN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l68 lab=OUTP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l70 lab=VDD}
T {24 fins, 3/4 of the drive: 40 fins latch the starved ring} -60 345 0 0 0.25 0.25 {}
C {nfet.sym} 0 500 0 0 {name=Nkeep_fall_n l=20n nfin=24}
C {devices/lab_pin.sym} 20 470 0 1 {name=l71 lab=OUTN}
C {devices/lab_pin.sym} -20 500 0 0 {name=l72 lab=OUTP}
C {devices/lab_pin.sym} 20 530 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l74 lab=VSS}
T {unstarved: weaker when hot, which offsets part of the slower drive} -60 545 0 0 0.25 0.25 {}
C {pfet.sym} 700 300 0 0 {name=Nkeep_rise_p l=20n nfin=24}
C {devices/lab_pin.sym} 720 270 0 1 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} 680 300 0 0 {name=l76 lab=OUTN}
C {devices/lab_pin.sym} 720 330 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 720 300 0 1 {name=l78 lab=VDD}
T {24 fins, 3/4 of the drive: 40 fins latch the starved ring} 640 345 0 0 0.25 0.25 {}
C {nfet.sym} 700 500 0 0 {name=Nkeep_fall_p l=20n nfin=24}
C {devices/lab_pin.sym} 720 470 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 680 500 0 0 {name=l80 lab=OUTN}
C {devices/lab_pin.sym} 720 530 0 1 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 720 500 0 1 {name=l82 lab=VSS}
T {unstarved: weaker when hot, which offsets part of the slower drive} 640 545 0 0 0.25 0.25 {}
T {START FORCE} -400 600 0 0 0.4 0.4 {}
C {pfet.sym} 0 700 0 0 {name=Nenable_rise l=20n nfin=1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l83 lab=ENB}
C {devices/lab_pin.sym} -20 700 0 0 {name=l84 lab=EN}
C {devices/lab_pin.sym} 20 730 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l86 lab=VDD}
T {static inverter} -60 745 0 0 0.25 0.25 {}
C {nfet.sym} 0 900 0 0 {name=Nenable_fall l=20n nfin=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l87 lab=ENB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l88 lab=EN}
C {devices/lab_pin.sym} 20 930 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l90 lab=VSS}
C {devices/capa.sym} 300 900 0 0 {name=Cwire8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 870 0 1 {name=l91 lab=ENB}
C {devices/lab_pin.sym} 300 930 0 1 {name=l92 lab=VSS}
C {pfet.sym} 700 700 0 0 {name=Nstart_n l=20n nfin=16}
C {devices/lab_pin.sym} 720 670 0 1 {name=l93 lab=OUTN}
C {devices/lab_pin.sym} 680 700 0 0 {name=l94 lab=EN}
C {devices/lab_pin.sym} 720 730 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 720 700 0 1 {name=l96 lab=VDD}
T {16 fins: with EN low, holds OUTN high against the delay inverter} 640 745 0 0 0.25 0.25 {}
C {nfet.sym} 700 900 0 0 {name=Nstart_p l=20n nfin=16}
C {devices/lab_pin.sym} 720 870 0 1 {name=l97 lab=OUTP}
C {devices/lab_pin.sym} 680 900 0 0 {name=l98 lab=ENB}
C {devices/lab_pin.sym} 720 930 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 720 900 0 1 {name=l100 lab=VSS}
T {16 fins: with EN low, holds OUTP low; tied off in stages 1 to 3 as a matched load} 640 945 0 0 0.25 0.25 {}
T {BAND CAPACITORS} -400 1050 0 0 0.4 0.4 {}
T {Binary bank on each output. An off bit keeps its capacitor in series with the switch (0.037 fF a fin) and the wire load, so each capacitor is sized to add exactly its weight of 0.367 fF when switched on.} -400 1080 0 0 0.25 0.25 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cband0_p value=\{0.562e-15*cscale\} m=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l101 lab=OUTP}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l102 lab=BANK0_P}
C {nfet.sym} 20 1400 0 0 {name=Nband0_p l=20n nfin=4}
C {devices/lab_pin.sym} 40 1370 0 1 {name=l103 lab=BANK0_P}
C {devices/lab_pin.sym} 0 1400 0 0 {name=l104 lab=BAND0}
C {devices/lab_pin.sym} 40 1430 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 40 1400 0 1 {name=l106 lab=VSS}
T {4 fins: same RC in every bit} -40 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 150 1200 0 0 {name=Cwire9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 150 1170 0 1 {name=l107 lab=BANK0_P}
C {devices/lab_pin.sym} 150 1230 0 1 {name=l108 lab=VSS}
C {devices/capa.sym} 0 1600 0 0 {name=Cband0_n value=\{0.562e-15*cscale\} m=1}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l109 lab=OUTN}
C {devices/lab_pin.sym} 0 1630 0 1 {name=l110 lab=BANK0_N}
C {nfet.sym} 20 1800 0 0 {name=Nband0_n l=20n nfin=4}
C {devices/lab_pin.sym} 40 1770 0 1 {name=l111 lab=BANK0_N}
C {devices/lab_pin.sym} 0 1800 0 0 {name=l112 lab=BAND0}
C {devices/lab_pin.sym} 40 1830 0 1 {name=l113 lab=VSS}
C {devices/lab_pin.sym} 40 1800 0 1 {name=l114 lab=VSS}
C {devices/capa.sym} 150 1600 0 0 {name=Cwire10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 150 1570 0 1 {name=l115 lab=BANK0_N}
C {devices/lab_pin.sym} 150 1630 0 1 {name=l116 lab=VSS}
C {devices/capa.sym} 350 1200 0 0 {name=Cband1_p value=\{1.047e-15*cscale\} m=1}
C {devices/lab_pin.sym} 350 1170 0 1 {name=l117 lab=OUTP}
C {devices/lab_pin.sym} 350 1230 0 1 {name=l118 lab=BANK1_P}
C {nfet.sym} 370 1400 0 0 {name=Nband1_p l=20n nfin=8}
C {devices/lab_pin.sym} 390 1370 0 1 {name=l119 lab=BANK1_P}
C {devices/lab_pin.sym} 350 1400 0 0 {name=l120 lab=BAND1}
C {devices/lab_pin.sym} 390 1430 0 1 {name=l121 lab=VSS}
C {devices/lab_pin.sym} 390 1400 0 1 {name=l122 lab=VSS}
T {8 fins: same RC in every bit} 310 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 500 1200 0 0 {name=Cwire11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 1170 0 1 {name=l123 lab=BANK1_P}
C {devices/lab_pin.sym} 500 1230 0 1 {name=l124 lab=VSS}
C {devices/capa.sym} 350 1600 0 0 {name=Cband1_n value=\{1.047e-15*cscale\} m=1}
C {devices/lab_pin.sym} 350 1570 0 1 {name=l125 lab=OUTN}
C {devices/lab_pin.sym} 350 1630 0 1 {name=l126 lab=BANK1_N}
C {nfet.sym} 370 1800 0 0 {name=Nband1_n l=20n nfin=8}
C {devices/lab_pin.sym} 390 1770 0 1 {name=l127 lab=BANK1_N}
C {devices/lab_pin.sym} 350 1800 0 0 {name=l128 lab=BAND1}
C {devices/lab_pin.sym} 390 1830 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 390 1800 0 1 {name=l130 lab=VSS}
C {devices/capa.sym} 500 1600 0 0 {name=Cwire12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 500 1570 0 1 {name=l131 lab=BANK1_N}
C {devices/lab_pin.sym} 500 1630 0 1 {name=l132 lab=VSS}
C {devices/capa.sym} 700 1200 0 0 {name=Cband2_p value=\{2.010e-15*cscale\} m=1}
C {devices/lab_pin.sym} 700 1170 0 1 {name=l133 lab=OUTP}
C {devices/lab_pin.sym} 700 1230 0 1 {name=l134 lab=BANK2_P}
C {nfet.sym} 720 1400 0 0 {name=Nband2_p l=20n nfin=16}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l135 lab=BANK2_P}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l136 lab=BAND2}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l138 lab=VSS}
T {16 fins: same RC in every bit} 660 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 850 1200 0 0 {name=Cwire13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 850 1170 0 1 {name=l139 lab=BANK2_P}
C {devices/lab_pin.sym} 850 1230 0 1 {name=l140 lab=VSS}
C {devices/capa.sym} 700 1600 0 0 {name=Cband2_n value=\{2.010e-15*cscale\} m=1}
C {devices/lab_pin.sym} 700 1570 0 1 {name=l141 lab=OUTN}
C {devices/lab_pin.sym} 700 1630 0 1 {name=l142 lab=BANK2_N}
C {nfet.sym} 720 1800 0 0 {name=Nband2_n l=20n nfin=16}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l143 lab=BANK2_N}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l144 lab=BAND2}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l146 lab=VSS}
C {devices/capa.sym} 850 1600 0 0 {name=Cwire14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 850 1570 0 1 {name=l147 lab=BANK2_N}
C {devices/lab_pin.sym} 850 1630 0 1 {name=l148 lab=VSS}
C {devices/capa.sym} 1050 1200 0 0 {name=Cband3_p value=\{3.932e-15*cscale\} m=1}
C {devices/lab_pin.sym} 1050 1170 0 1 {name=l149 lab=OUTP}
C {devices/lab_pin.sym} 1050 1230 0 1 {name=l150 lab=BANK3_P}
C {nfet.sym} 1070 1400 0 0 {name=Nband3_p l=20n nfin=32}
C {devices/lab_pin.sym} 1090 1370 0 1 {name=l151 lab=BANK3_P}
C {devices/lab_pin.sym} 1050 1400 0 0 {name=l152 lab=BAND3}
C {devices/lab_pin.sym} 1090 1430 0 1 {name=l153 lab=VSS}
C {devices/lab_pin.sym} 1090 1400 0 1 {name=l154 lab=VSS}
T {32 fins: same RC in every bit} 1010 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 1200 1200 0 0 {name=Cwire15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1170 0 1 {name=l155 lab=BANK3_P}
C {devices/lab_pin.sym} 1200 1230 0 1 {name=l156 lab=VSS}
C {devices/capa.sym} 1050 1600 0 0 {name=Cband3_n value=\{3.932e-15*cscale\} m=1}
C {devices/lab_pin.sym} 1050 1570 0 1 {name=l157 lab=OUTN}
C {devices/lab_pin.sym} 1050 1630 0 1 {name=l158 lab=BANK3_N}
C {nfet.sym} 1070 1800 0 0 {name=Nband3_n l=20n nfin=32}
C {devices/lab_pin.sym} 1090 1770 0 1 {name=l159 lab=BANK3_N}
C {devices/lab_pin.sym} 1050 1800 0 0 {name=l160 lab=BAND3}
C {devices/lab_pin.sym} 1090 1830 0 1 {name=l161 lab=VSS}
C {devices/lab_pin.sym} 1090 1800 0 1 {name=l162 lab=VSS}
C {devices/capa.sym} 1200 1600 0 0 {name=Cwire16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 1570 0 1 {name=l163 lab=BANK3_N}
C {devices/lab_pin.sym} 1200 1630 0 1 {name=l164 lab=VSS}
C {devices/capa.sym} 1400 1200 0 0 {name=Cband4_p value=\{7.774e-15*cscale\} m=1}
C {devices/lab_pin.sym} 1400 1170 0 1 {name=l165 lab=OUTP}
C {devices/lab_pin.sym} 1400 1230 0 1 {name=l166 lab=BANK4_P}
C {nfet.sym} 1420 1400 0 0 {name=Nband4_p l=20n nfin=64}
C {devices/lab_pin.sym} 1440 1370 0 1 {name=l167 lab=BANK4_P}
C {devices/lab_pin.sym} 1400 1400 0 0 {name=l168 lab=BAND4}
C {devices/lab_pin.sym} 1440 1430 0 1 {name=l169 lab=VSS}
C {devices/lab_pin.sym} 1440 1400 0 1 {name=l170 lab=VSS}
T {64 fins: same RC in every bit} 1360 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 1550 1200 0 0 {name=Cwire17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1550 1170 0 1 {name=l171 lab=BANK4_P}
C {devices/lab_pin.sym} 1550 1230 0 1 {name=l172 lab=VSS}
C {devices/capa.sym} 1400 1600 0 0 {name=Cband4_n value=\{7.774e-15*cscale\} m=1}
C {devices/lab_pin.sym} 1400 1570 0 1 {name=l173 lab=OUTN}
C {devices/lab_pin.sym} 1400 1630 0 1 {name=l174 lab=BANK4_N}
C {nfet.sym} 1420 1800 0 0 {name=Nband4_n l=20n nfin=64}
C {devices/lab_pin.sym} 1440 1770 0 1 {name=l175 lab=BANK4_N}
C {devices/lab_pin.sym} 1400 1800 0 0 {name=l176 lab=BAND4}
C {devices/lab_pin.sym} 1440 1830 0 1 {name=l177 lab=VSS}
C {devices/lab_pin.sym} 1440 1800 0 1 {name=l178 lab=VSS}
C {devices/capa.sym} 1550 1600 0 0 {name=Cwire18 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1550 1570 0 1 {name=l179 lab=BANK4_N}
C {devices/lab_pin.sym} 1550 1630 0 1 {name=l180 lab=VSS}
C {devices/capa.sym} 1750 1200 0 0 {name=Cband5_p value=\{15.457e-15*cscale\} m=1}
C {devices/lab_pin.sym} 1750 1170 0 1 {name=l181 lab=OUTP}
C {devices/lab_pin.sym} 1750 1230 0 1 {name=l182 lab=BANK5_P}
C {nfet.sym} 1770 1400 0 0 {name=Nband5_p l=20n nfin=128}
C {devices/lab_pin.sym} 1790 1370 0 1 {name=l183 lab=BANK5_P}
C {devices/lab_pin.sym} 1750 1400 0 0 {name=l184 lab=BAND5}
C {devices/lab_pin.sym} 1790 1430 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 1790 1400 0 1 {name=l186 lab=VSS}
T {128 fins: same RC in every bit} 1710 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 1900 1200 0 0 {name=Cwire19 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1900 1170 0 1 {name=l187 lab=BANK5_P}
C {devices/lab_pin.sym} 1900 1230 0 1 {name=l188 lab=VSS}
C {devices/capa.sym} 1750 1600 0 0 {name=Cband5_n value=\{15.457e-15*cscale\} m=1}
C {devices/lab_pin.sym} 1750 1570 0 1 {name=l189 lab=OUTN}
C {devices/lab_pin.sym} 1750 1630 0 1 {name=l190 lab=BANK5_N}
C {nfet.sym} 1770 1800 0 0 {name=Nband5_n l=20n nfin=128}
C {devices/lab_pin.sym} 1790 1770 0 1 {name=l191 lab=BANK5_N}
C {devices/lab_pin.sym} 1750 1800 0 0 {name=l192 lab=BAND5}
C {devices/lab_pin.sym} 1790 1830 0 1 {name=l193 lab=VSS}
C {devices/lab_pin.sym} 1790 1800 0 1 {name=l194 lab=VSS}
C {devices/capa.sym} 1900 1600 0 0 {name=Cwire20 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1900 1570 0 1 {name=l195 lab=BANK5_N}
C {devices/lab_pin.sym} 1900 1630 0 1 {name=l196 lab=VSS}
