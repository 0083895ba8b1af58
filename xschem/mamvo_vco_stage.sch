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
T {STARVING BIAS} -400 -1300 0 0 0.4 0.4 {}
T {Each starving gate sits at 0.92 of a diode's gate voltage plus 0.051 of VDD. The diode follows the threshold over process and supply, so the header and floor keep nearly one overdrive at every corner. The 0.92 lets the gates fall a little less than the threshold when hot, so the starved devices gain current when hot by about what the full-swing devices and the loads lose. The resistors set only ratios and the diodes' current.} -400 -1270 0 0 0.25 0.25 {}
C {pfet.sym} 0 -1100 0 0 {name=Ndiode_head l=40n nfin=60}
C {devices/lab_pin.sym} 20 -1130 0 1 {name=l1 lab=PDIODE}
C {devices/lab_pin.sym} -20 -1100 0 0 {name=l2 lab=PDIODE}
C {devices/lab_pin.sym} 20 -1070 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -1100 0 1 {name=l4 lab=VDD}
T {60 fins at about 40 uA: 0.7 uA a fin. The diode's offset moves the whole stage, so 60 fins keep the ring's share of the quadrature spacing under its budget} -60 -1055 0 0 0.25 0.25 {}
C {devices/res.sym} 0 -950 0 0 {name=Rdiode_head value=\{1.05e+04*rscale\} m=1}
C {devices/lab_pin.sym} 0 -980 0 1 {name=l5 lab=PDIODE}
C {devices/lab_pin.sym} 0 -920 0 1 {name=l6 lab=VSS}
T {10.5 kohm: the diode's 40 uA} -60 -905 0 0 0.25 0.25 {}
C {devices/res.sym} 250 -1100 0 0 {name=Rhead_diode value=\{1087*rscale\} m=1}
C {devices/lab_pin.sym} 250 -1130 0 1 {name=l7 lab=PHEAD}
C {devices/lab_pin.sym} 250 -1070 0 1 {name=l8 lab=PDIODE}
T {1.09, 19.6 and 34.5 kohm: 0.92 of the diode plus 0.051 of VDD, near 1 kohm at PHEAD, which recovers in about 0.1 ns} 190 -1055 0 0 0.25 0.25 {}
C {devices/res.sym} 250 -950 0 0 {name=Rhead_ground value=\{1.961e+04*rscale\} m=1}
C {devices/lab_pin.sym} 250 -980 0 1 {name=l9 lab=PHEAD}
C {devices/lab_pin.sym} 250 -920 0 1 {name=l10 lab=VSS}
C {devices/res.sym} 500 -1100 0 0 {name=Rhead_supply value=\{3.4485e+04*rscale\} m=1}
C {devices/lab_pin.sym} 500 -1130 0 1 {name=l11 lab=PHEAD}
C {devices/lab_pin.sym} 500 -1070 0 1 {name=l12 lab=VDD}
C {devices/capa.sym} 500 -950 0 0 {name=Chead value=\{50e-15*cscale\} m=1}
C {devices/lab_pin.sym} 500 -980 0 1 {name=l13 lab=PHEAD}
C {devices/lab_pin.sym} 500 -920 0 1 {name=l14 lab=VSS}
T {50 fF: holds PHEAD against the header gate kicks} 440 -905 0 0 0.25 0.25 {}
C {nfet.sym} 800 -950 0 0 {name=Ndiode_floor l=40n nfin=60}
C {devices/lab_pin.sym} 820 -980 0 1 {name=l15 lab=NDIODE}
C {devices/lab_pin.sym} 780 -950 0 0 {name=l16 lab=NDIODE}
C {devices/lab_pin.sym} 820 -920 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 820 -950 0 1 {name=l18 lab=VSS}
T {60 fins at about 40 uA, as the header's diode} 740 -905 0 0 0.25 0.25 {}
C {devices/res.sym} 800 -1150 0 0 {name=Rdiode_floor value=\{1.05e+04*rscale\} m=1}
C {devices/lab_pin.sym} 800 -1180 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 800 -1120 0 1 {name=l20 lab=NDIODE}
C {devices/res.sym} 1050 -1100 0 0 {name=Rfloor_diode value=\{1087*rscale\} m=1}
C {devices/lab_pin.sym} 1050 -1130 0 1 {name=l21 lab=NFLOOR}
C {devices/lab_pin.sym} 1050 -1070 0 1 {name=l22 lab=NDIODE}
C {devices/res.sym} 1050 -950 0 0 {name=Rfloor_supply value=\{1.961e+04*rscale\} m=1}
C {devices/lab_pin.sym} 1050 -980 0 1 {name=l23 lab=NFLOOR}
C {devices/lab_pin.sym} 1050 -920 0 1 {name=l24 lab=VDD}
C {devices/res.sym} 1300 -1100 0 0 {name=Rfloor_ground value=\{3.4485e+04*rscale\} m=1}
C {devices/lab_pin.sym} 1300 -1130 0 1 {name=l25 lab=NFLOOR}
C {devices/lab_pin.sym} 1300 -1070 0 1 {name=l26 lab=VSS}
C {devices/capa.sym} 1300 -950 0 0 {name=Cfloor value=\{50e-15*cscale\} m=1}
C {devices/lab_pin.sym} 1300 -980 0 1 {name=l27 lab=NFLOOR}
C {devices/lab_pin.sym} 1300 -920 0 1 {name=l28 lab=VSS}
T {50 fF: holds NFLOOR} 1240 -905 0 0 0.25 0.25 {}
C {pfet.sym} 1600 -1000 0 0 {name=Nhead l=40n nfin=960}
C {devices/lab_pin.sym} 1620 -1030 0 1 {name=l29 lab=SOURCE_UP}
C {devices/lab_pin.sym} 1580 -1000 0 0 {name=l30 lab=PHEAD}
C {devices/lab_pin.sym} 1620 -970 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 1620 -1000 0 1 {name=l32 lab=VDD}
T {960 fins, shared by both sides: sets the rising edges} 1540 -955 0 0 0.25 0.25 {}
C {devices/capa.sym} 1900 -1000 0 0 {name=Cwire1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1900 -1030 0 1 {name=l33 lab=PDIODE}
C {devices/lab_pin.sym} 1900 -970 0 1 {name=l34 lab=VSS}
C {devices/capa.sym} 2050 -1000 0 0 {name=Cwire2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2050 -1030 0 1 {name=l35 lab=PHEAD}
C {devices/lab_pin.sym} 2050 -970 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 2200 -1000 0 0 {name=Cwire3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2200 -1030 0 1 {name=l37 lab=NDIODE}
C {devices/lab_pin.sym} 2200 -970 0 1 {name=l38 lab=VSS}
C {devices/capa.sym} 2350 -1000 0 0 {name=Cwire4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2350 -1030 0 1 {name=l39 lab=NFLOOR}
C {devices/lab_pin.sym} 2350 -970 0 1 {name=l40 lab=VSS}
C {devices/capa.sym} 2500 -1000 0 0 {name=Cwire5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2500 -1030 0 1 {name=l41 lab=SOURCE_UP}
C {devices/lab_pin.sym} 2500 -970 0 1 {name=l42 lab=VSS}
T {DELAY INVERTERS} -400 -700 0 0 0.4 0.4 {}
C {pfet.sym} 0 -500 0 0 {name=Nrise_n l=40n nfin=64}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l43 lab=OUTN}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l44 lab=INP}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l45 lab=SOURCE_UP}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l46 lab=VDD}
T {64 fins, 2x length: low flicker noise, kept strong so that the starved devices set the delay} -60 -455 0 0 0.25 0.25 {}
C {nfet.sym} 0 -300 0 0 {name=Nfall_n l=40n nfin=64}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l47 lab=OUTN}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l48 lab=INP}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l49 lab=SOURCE_N}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l50 lab=VSS}
T {64 fins, 2x length} -60 -255 0 0 0.25 0.25 {}
C {nfet.sym} 0 -100 0 0 {name=Ntune_n l=40n nfin=48}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l51 lab=SOURCE_N}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l52 lab=VCTRL}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l53 lab=DEGEN_N}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l54 lab=VSS}
T {48 fins: VCTRL adds falling-edge current, so frequency rises with VCTRL} -60 -55 0 0 0.25 0.25 {}
C {devices/res.sym} 20 80 0 0 {name=Rtune_n value=\{250*rscale\} m=1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l55 lab=DEGEN_N}
C {devices/lab_pin.sym} 20 110 0 1 {name=l56 lab=VSS}
T {250 ohm: straightens the tuning curve near the top of the window} -40 125 0 0 0.25 0.25 {}
C {nfet.sym} 300 -100 0 0 {name=Nfloor_n l=40n nfin=240}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l57 lab=SOURCE_N}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l58 lab=NFLOOR}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l60 lab=VSS}
T {240 fins: the fixed part of the falling edge} 240 -55 0 0 0.25 0.25 {}
C {devices/capa.sym} 300 -300 0 0 {name=Cwire6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l61 lab=SOURCE_N}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l62 lab=VSS}
C {devices/capa.sym} 450 -300 0 0 {name=Cwire7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 450 -330 0 1 {name=l63 lab=DEGEN_N}
C {devices/lab_pin.sym} 450 -270 0 1 {name=l64 lab=VSS}
C {nfet.sym} 700 -300 0 0 {name=Nload_n l=40n nfin=8}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l66 lab=OUTN}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l68 lab=VSS}
T {8 fins of gate load: part of the fixed node capacitance follows the drive's oxide} 640 -255 0 0 0.25 0.25 {}
C {pfet.sym} 1400 -500 0 0 {name=Nrise_p l=40n nfin=64}
C {devices/lab_pin.sym} 1420 -530 0 1 {name=l69 lab=OUTP}
C {devices/lab_pin.sym} 1380 -500 0 0 {name=l70 lab=INN}
C {devices/lab_pin.sym} 1420 -470 0 1 {name=l71 lab=SOURCE_UP}
C {devices/lab_pin.sym} 1420 -500 0 1 {name=l72 lab=VDD}
T {64 fins, 2x length: low flicker noise, kept strong so that the starved devices set the delay} 1340 -455 0 0 0.25 0.25 {}
C {nfet.sym} 1400 -300 0 0 {name=Nfall_p l=40n nfin=64}
C {devices/lab_pin.sym} 1420 -330 0 1 {name=l73 lab=OUTP}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=l74 lab=INN}
C {devices/lab_pin.sym} 1420 -270 0 1 {name=l75 lab=SOURCE_P}
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l76 lab=VSS}
T {64 fins, 2x length} 1340 -255 0 0 0.25 0.25 {}
C {nfet.sym} 1400 -100 0 0 {name=Ntune_p l=40n nfin=48}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l77 lab=SOURCE_P}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l78 lab=VCTRL}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l79 lab=DEGEN_P}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l80 lab=VSS}
T {48 fins: VCTRL adds falling-edge current, so frequency rises with VCTRL} 1340 -55 0 0 0.25 0.25 {}
C {devices/res.sym} 1420 80 0 0 {name=Rtune_p value=\{250*rscale\} m=1}
C {devices/lab_pin.sym} 1420 50 0 1 {name=l81 lab=DEGEN_P}
C {devices/lab_pin.sym} 1420 110 0 1 {name=l82 lab=VSS}
T {250 ohm: straightens the tuning curve near the top of the window} 1360 125 0 0 0.25 0.25 {}
C {nfet.sym} 1700 -100 0 0 {name=Nfloor_p l=40n nfin=240}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l83 lab=SOURCE_P}
C {devices/lab_pin.sym} 1680 -100 0 0 {name=l84 lab=NFLOOR}
C {devices/lab_pin.sym} 1720 -70 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1720 -100 0 1 {name=l86 lab=VSS}
T {240 fins: the fixed part of the falling edge} 1640 -55 0 0 0.25 0.25 {}
C {devices/capa.sym} 1700 -300 0 0 {name=Cwire8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l87 lab=SOURCE_P}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l88 lab=VSS}
C {devices/capa.sym} 1850 -300 0 0 {name=Cwire9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1850 -330 0 1 {name=l89 lab=DEGEN_P}
C {devices/lab_pin.sym} 1850 -270 0 1 {name=l90 lab=VSS}
C {nfet.sym} 2100 -300 0 0 {name=Nload_p l=40n nfin=8}
C {devices/lab_pin.sym} 2120 -330 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 2080 -300 0 0 {name=l92 lab=OUTP}
C {devices/lab_pin.sym} 2120 -270 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l94 lab=VSS}
T {8 fins of gate load: part of the fixed node capacitance follows the drive's oxide} 2040 -255 0 0 0.25 0.25 {}
T {CROSS-COUPLED KEEPERS} -400 200 0 0 0.4 0.4 {}
C {pfet.sym} 0 300 0 0 {name=Nkeep_rise_n l=20n nfin=24}
C {devices/lab_pin.sym} 20 270 0 1 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l96 lab=OUTP}
C {devices/lab_pin.sym} 20 330 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 20 300 0 1 {name=l98 lab=VDD}
T {24 fins, unstarved: weaker when hot} -60 345 0 0 0.25 0.25 {}
C {nfet.sym} 0 500 0 0 {name=Nkeep_fall_n l=20n nfin=24}
C {devices/lab_pin.sym} 20 470 0 1 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} -20 500 0 0 {name=l100 lab=OUTP}
C {devices/lab_pin.sym} 20 530 0 1 {name=l101 lab=VSS}
C {devices/lab_pin.sym} 20 500 0 1 {name=l102 lab=VSS}
T {24 fins} -60 545 0 0 0.25 0.25 {}
C {pfet.sym} 700 300 0 0 {name=Nkeep_rise_p l=20n nfin=24}
C {devices/lab_pin.sym} 720 270 0 1 {name=l103 lab=OUTP}
C {devices/lab_pin.sym} 680 300 0 0 {name=l104 lab=OUTN}
C {devices/lab_pin.sym} 720 330 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 720 300 0 1 {name=l106 lab=VDD}
T {24 fins, unstarved: weaker when hot} 640 345 0 0 0.25 0.25 {}
C {nfet.sym} 700 500 0 0 {name=Nkeep_fall_p l=20n nfin=24}
C {devices/lab_pin.sym} 720 470 0 1 {name=l107 lab=OUTP}
C {devices/lab_pin.sym} 680 500 0 0 {name=l108 lab=OUTN}
C {devices/lab_pin.sym} 720 530 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 720 500 0 1 {name=l110 lab=VSS}
T {24 fins} 640 545 0 0 0.25 0.25 {}
T {START FORCE} -400 600 0 0 0.4 0.4 {}
C {pfet.sym} 0 700 0 0 {name=Nenable_rise l=20n nfin=1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l111 lab=ENB}
C {devices/lab_pin.sym} -20 700 0 0 {name=l112 lab=EN}
C {devices/lab_pin.sym} 20 730 0 1 {name=l113 lab=VDD}
C {devices/lab_pin.sym} 20 700 0 1 {name=l114 lab=VDD}
T {static inverter} -60 745 0 0 0.25 0.25 {}
C {nfet.sym} 0 900 0 0 {name=Nenable_fall l=20n nfin=1}
C {devices/lab_pin.sym} 20 870 0 1 {name=l115 lab=ENB}
C {devices/lab_pin.sym} -20 900 0 0 {name=l116 lab=EN}
C {devices/lab_pin.sym} 20 930 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 1 {name=l118 lab=VSS}
C {devices/capa.sym} 300 900 0 0 {name=Cwire10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 870 0 1 {name=l119 lab=ENB}
C {devices/lab_pin.sym} 300 930 0 1 {name=l120 lab=VSS}
C {pfet.sym} 700 700 0 0 {name=Nstart_n l=20n nfin=16}
C {devices/lab_pin.sym} 720 670 0 1 {name=l121 lab=OUTN}
C {devices/lab_pin.sym} 680 700 0 0 {name=l122 lab=EN}
C {devices/lab_pin.sym} 720 730 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 720 700 0 1 {name=l124 lab=VDD}
T {16 fins: with EN low, holds OUTN high against the delay inverter} 640 745 0 0 0.25 0.25 {}
C {nfet.sym} 700 900 0 0 {name=Nstart_p l=20n nfin=16}
C {devices/lab_pin.sym} 720 870 0 1 {name=l125 lab=OUTP}
C {devices/lab_pin.sym} 680 900 0 0 {name=l126 lab=ENB}
C {devices/lab_pin.sym} 720 930 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 720 900 0 1 {name=l128 lab=VSS}
T {16 fins: with EN low, holds OUTP low; tied off in stages 1 to 3 as a matched load} 640 945 0 0 0.25 0.25 {}
T {BAND CAPACITORS} -400 1050 0 0 0.4 0.4 {}
T {Binary bank of gate capacitors on each output, switched to VSS by BAND. Gate capacitance follows the oxide that sets the drive, so a band's frequency holds over process where metal capacitors would move against it. An off bit floats its channel, which rises within about a nanosecond until the capacitor leaves inversion. The bits are about 8.7 fins a code plus 1.3 fins, what an off bit keeps through its channel and the wire on it, so that the carries step about as far as the lowest bit with the wire load at 0.15 or 0.3 fF. Bit 1 is a fin short of that, since the carry from band 1 to 2 falls where the bank is smallest.} -400 1080 0 0 0.25 0.25 {}
C {nfet.sym} 0 1200 0 0 {name=Ncap0_p l=40n nfin=10}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l129 lab=BANK0_P}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=OUTP}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l131 lab=BANK0_P}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l132 lab=VSS}
T {10 fins} -60 1245 0 0 0.25 0.25 {}
C {nfet.sym} 20 1400 0 0 {name=Nband0_p l=20n nfin=4}
C {devices/lab_pin.sym} 40 1370 0 1 {name=l133 lab=BANK0_P}
C {devices/lab_pin.sym} 0 1400 0 0 {name=l134 lab=BAND0}
C {devices/lab_pin.sym} 40 1430 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 40 1400 0 1 {name=l136 lab=VSS}
T {4 fins: same RC in every bit} -40 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 170 1200 0 0 {name=Cwire11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 170 1170 0 1 {name=l137 lab=BANK0_P}
C {devices/lab_pin.sym} 170 1230 0 1 {name=l138 lab=VSS}
C {nfet.sym} 0 1600 0 0 {name=Ncap0_n l=40n nfin=10}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l139 lab=BANK0_N}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l140 lab=OUTN}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l141 lab=BANK0_N}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l142 lab=VSS}
C {nfet.sym} 20 1800 0 0 {name=Nband0_n l=20n nfin=4}
C {devices/lab_pin.sym} 40 1770 0 1 {name=l143 lab=BANK0_N}
C {devices/lab_pin.sym} 0 1800 0 0 {name=l144 lab=BAND0}
C {devices/lab_pin.sym} 40 1830 0 1 {name=l145 lab=VSS}
C {devices/lab_pin.sym} 40 1800 0 1 {name=l146 lab=VSS}
C {devices/capa.sym} 170 1600 0 0 {name=Cwire12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 170 1570 0 1 {name=l147 lab=BANK0_N}
C {devices/lab_pin.sym} 170 1630 0 1 {name=l148 lab=VSS}
C {nfet.sym} 350 1200 0 0 {name=Ncap1_p l=40n nfin=18}
C {devices/lab_pin.sym} 370 1170 0 1 {name=l149 lab=BANK1_P}
C {devices/lab_pin.sym} 330 1200 0 0 {name=l150 lab=OUTP}
C {devices/lab_pin.sym} 370 1230 0 1 {name=l151 lab=BANK1_P}
C {devices/lab_pin.sym} 370 1200 0 1 {name=l152 lab=VSS}
T {18 fins} 290 1245 0 0 0.25 0.25 {}
C {nfet.sym} 370 1400 0 0 {name=Nband1_p l=20n nfin=8}
C {devices/lab_pin.sym} 390 1370 0 1 {name=l153 lab=BANK1_P}
C {devices/lab_pin.sym} 350 1400 0 0 {name=l154 lab=BAND1}
C {devices/lab_pin.sym} 390 1430 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 390 1400 0 1 {name=l156 lab=VSS}
T {8 fins: same RC in every bit} 310 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 520 1200 0 0 {name=Cwire13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 520 1170 0 1 {name=l157 lab=BANK1_P}
C {devices/lab_pin.sym} 520 1230 0 1 {name=l158 lab=VSS}
C {nfet.sym} 350 1600 0 0 {name=Ncap1_n l=40n nfin=18}
C {devices/lab_pin.sym} 370 1570 0 1 {name=l159 lab=BANK1_N}
C {devices/lab_pin.sym} 330 1600 0 0 {name=l160 lab=OUTN}
C {devices/lab_pin.sym} 370 1630 0 1 {name=l161 lab=BANK1_N}
C {devices/lab_pin.sym} 370 1600 0 1 {name=l162 lab=VSS}
C {nfet.sym} 370 1800 0 0 {name=Nband1_n l=20n nfin=8}
C {devices/lab_pin.sym} 390 1770 0 1 {name=l163 lab=BANK1_N}
C {devices/lab_pin.sym} 350 1800 0 0 {name=l164 lab=BAND1}
C {devices/lab_pin.sym} 390 1830 0 1 {name=l165 lab=VSS}
C {devices/lab_pin.sym} 390 1800 0 1 {name=l166 lab=VSS}
C {devices/capa.sym} 520 1600 0 0 {name=Cwire14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 520 1570 0 1 {name=l167 lab=BANK1_N}
C {devices/lab_pin.sym} 520 1630 0 1 {name=l168 lab=VSS}
C {nfet.sym} 700 1200 0 0 {name=Ncap2_p l=40n nfin=36}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l169 lab=BANK2_P}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l170 lab=OUTP}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l171 lab=BANK2_P}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l172 lab=VSS}
T {36 fins} 640 1245 0 0 0.25 0.25 {}
C {nfet.sym} 720 1400 0 0 {name=Nband2_p l=20n nfin=16}
C {devices/lab_pin.sym} 740 1370 0 1 {name=l173 lab=BANK2_P}
C {devices/lab_pin.sym} 700 1400 0 0 {name=l174 lab=BAND2}
C {devices/lab_pin.sym} 740 1430 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 740 1400 0 1 {name=l176 lab=VSS}
T {16 fins: same RC in every bit} 660 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 870 1200 0 0 {name=Cwire15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 870 1170 0 1 {name=l177 lab=BANK2_P}
C {devices/lab_pin.sym} 870 1230 0 1 {name=l178 lab=VSS}
C {nfet.sym} 700 1600 0 0 {name=Ncap2_n l=40n nfin=36}
C {devices/lab_pin.sym} 720 1570 0 1 {name=l179 lab=BANK2_N}
C {devices/lab_pin.sym} 680 1600 0 0 {name=l180 lab=OUTN}
C {devices/lab_pin.sym} 720 1630 0 1 {name=l181 lab=BANK2_N}
C {devices/lab_pin.sym} 720 1600 0 1 {name=l182 lab=VSS}
C {nfet.sym} 720 1800 0 0 {name=Nband2_n l=20n nfin=16}
C {devices/lab_pin.sym} 740 1770 0 1 {name=l183 lab=BANK2_N}
C {devices/lab_pin.sym} 700 1800 0 0 {name=l184 lab=BAND2}
C {devices/lab_pin.sym} 740 1830 0 1 {name=l185 lab=VSS}
C {devices/lab_pin.sym} 740 1800 0 1 {name=l186 lab=VSS}
C {devices/capa.sym} 870 1600 0 0 {name=Cwire16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 870 1570 0 1 {name=l187 lab=BANK2_N}
C {devices/lab_pin.sym} 870 1630 0 1 {name=l188 lab=VSS}
C {nfet.sym} 1050 1200 0 0 {name=Ncap3_p l=40n nfin=71}
C {devices/lab_pin.sym} 1070 1170 0 1 {name=l189 lab=BANK3_P}
C {devices/lab_pin.sym} 1030 1200 0 0 {name=l190 lab=OUTP}
C {devices/lab_pin.sym} 1070 1230 0 1 {name=l191 lab=BANK3_P}
C {devices/lab_pin.sym} 1070 1200 0 1 {name=l192 lab=VSS}
T {71 fins} 990 1245 0 0 0.25 0.25 {}
C {nfet.sym} 1070 1400 0 0 {name=Nband3_p l=20n nfin=32}
C {devices/lab_pin.sym} 1090 1370 0 1 {name=l193 lab=BANK3_P}
C {devices/lab_pin.sym} 1050 1400 0 0 {name=l194 lab=BAND3}
C {devices/lab_pin.sym} 1090 1430 0 1 {name=l195 lab=VSS}
C {devices/lab_pin.sym} 1090 1400 0 1 {name=l196 lab=VSS}
T {32 fins: same RC in every bit} 1010 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 1220 1200 0 0 {name=Cwire17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l197 lab=BANK3_P}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l198 lab=VSS}
C {nfet.sym} 1050 1600 0 0 {name=Ncap3_n l=40n nfin=71}
C {devices/lab_pin.sym} 1070 1570 0 1 {name=l199 lab=BANK3_N}
C {devices/lab_pin.sym} 1030 1600 0 0 {name=l200 lab=OUTN}
C {devices/lab_pin.sym} 1070 1630 0 1 {name=l201 lab=BANK3_N}
C {devices/lab_pin.sym} 1070 1600 0 1 {name=l202 lab=VSS}
C {nfet.sym} 1070 1800 0 0 {name=Nband3_n l=20n nfin=32}
C {devices/lab_pin.sym} 1090 1770 0 1 {name=l203 lab=BANK3_N}
C {devices/lab_pin.sym} 1050 1800 0 0 {name=l204 lab=BAND3}
C {devices/lab_pin.sym} 1090 1830 0 1 {name=l205 lab=VSS}
C {devices/lab_pin.sym} 1090 1800 0 1 {name=l206 lab=VSS}
C {devices/capa.sym} 1220 1600 0 0 {name=Cwire18 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l207 lab=BANK3_N}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l208 lab=VSS}
C {nfet.sym} 1400 1200 0 0 {name=Ncap4_p l=40n nfin=140}
C {devices/lab_pin.sym} 1420 1170 0 1 {name=l209 lab=BANK4_P}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l210 lab=OUTP}
C {devices/lab_pin.sym} 1420 1230 0 1 {name=l211 lab=BANK4_P}
C {devices/lab_pin.sym} 1420 1200 0 1 {name=l212 lab=VSS}
T {140 fins} 1340 1245 0 0 0.25 0.25 {}
C {nfet.sym} 1420 1400 0 0 {name=Nband4_p l=20n nfin=64}
C {devices/lab_pin.sym} 1440 1370 0 1 {name=l213 lab=BANK4_P}
C {devices/lab_pin.sym} 1400 1400 0 0 {name=l214 lab=BAND4}
C {devices/lab_pin.sym} 1440 1430 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1440 1400 0 1 {name=l216 lab=VSS}
T {64 fins: same RC in every bit} 1360 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 1570 1200 0 0 {name=Cwire19 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1570 1170 0 1 {name=l217 lab=BANK4_P}
C {devices/lab_pin.sym} 1570 1230 0 1 {name=l218 lab=VSS}
C {nfet.sym} 1400 1600 0 0 {name=Ncap4_n l=40n nfin=140}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l219 lab=BANK4_N}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l220 lab=OUTN}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l221 lab=BANK4_N}
C {devices/lab_pin.sym} 1420 1600 0 1 {name=l222 lab=VSS}
C {nfet.sym} 1420 1800 0 0 {name=Nband4_n l=20n nfin=64}
C {devices/lab_pin.sym} 1440 1770 0 1 {name=l223 lab=BANK4_N}
C {devices/lab_pin.sym} 1400 1800 0 0 {name=l224 lab=BAND4}
C {devices/lab_pin.sym} 1440 1830 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 1440 1800 0 1 {name=l226 lab=VSS}
C {devices/capa.sym} 1570 1600 0 0 {name=Cwire20 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1570 1570 0 1 {name=l227 lab=BANK4_N}
C {devices/lab_pin.sym} 1570 1630 0 1 {name=l228 lab=VSS}
C {nfet.sym} 1750 1200 0 0 {name=Ncap5_p l=40n nfin=280}
C {devices/lab_pin.sym} 1770 1170 0 1 {name=l229 lab=BANK5_P}
C {devices/lab_pin.sym} 1730 1200 0 0 {name=l230 lab=OUTP}
C {devices/lab_pin.sym} 1770 1230 0 1 {name=l231 lab=BANK5_P}
C {devices/lab_pin.sym} 1770 1200 0 1 {name=l232 lab=VSS}
T {280 fins} 1690 1245 0 0 0.25 0.25 {}
C {nfet.sym} 1770 1400 0 0 {name=Nband5_p l=20n nfin=128}
C {devices/lab_pin.sym} 1790 1370 0 1 {name=l233 lab=BANK5_P}
C {devices/lab_pin.sym} 1750 1400 0 0 {name=l234 lab=BAND5}
C {devices/lab_pin.sym} 1790 1430 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1790 1400 0 1 {name=l236 lab=VSS}
T {128 fins: same RC in every bit} 1710 1445 0 0 0.25 0.25 {}
C {devices/capa.sym} 1920 1200 0 0 {name=Cwire21 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l237 lab=BANK5_P}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l238 lab=VSS}
C {nfet.sym} 1750 1600 0 0 {name=Ncap5_n l=40n nfin=280}
C {devices/lab_pin.sym} 1770 1570 0 1 {name=l239 lab=BANK5_N}
C {devices/lab_pin.sym} 1730 1600 0 0 {name=l240 lab=OUTN}
C {devices/lab_pin.sym} 1770 1630 0 1 {name=l241 lab=BANK5_N}
C {devices/lab_pin.sym} 1770 1600 0 1 {name=l242 lab=VSS}
C {nfet.sym} 1770 1800 0 0 {name=Nband5_n l=20n nfin=128}
C {devices/lab_pin.sym} 1790 1770 0 1 {name=l243 lab=BANK5_N}
C {devices/lab_pin.sym} 1750 1800 0 0 {name=l244 lab=BAND5}
C {devices/lab_pin.sym} 1790 1830 0 1 {name=l245 lab=VSS}
C {devices/lab_pin.sym} 1790 1800 0 1 {name=l246 lab=VSS}
C {devices/capa.sym} 1920 1600 0 0 {name=Cwire22 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1920 1570 0 1 {name=l247 lab=BANK5_N}
C {devices/lab_pin.sym} 1920 1630 0 1 {name=l248 lab=VSS}
