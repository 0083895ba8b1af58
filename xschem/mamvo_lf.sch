v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1200 0 0 {name=p1 lab=VCTRL}
C {devices/ipin.sym} -400 -1180 0 0 {name=p2 lab=FORCE}
C {devices/ipin.sym} -400 -1160 0 0 {name=p3 lab=FSEL0}
C {devices/ipin.sym} -400 -1140 0 0 {name=p4 lab=FSEL1}
C {devices/iopin.sym} -400 -1120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -1100 0 0 {name=p6 lab=VSS}
T {Loop filter R1 = 6.4 kOhm, C1 = 28 pF, C2 = 1.2 pF, with a forcing ladder} 0 -1460 0 0 0.3 0.3 {}
T {FORCE ties both VCTRL and the C1 node to the selected tap, so C1 never charges through R1} 0 -1420 0 0 0.3 0.3 {}
C {devices/res.sym} 0 0 0 0 {name=R1 value=\{6.4k*rscale\} m=1}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=VCTRL}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=vc1}
T {zero, 6.4 kOhm} 30 -20 0 0 0.15 0.15 {}
C {devices/capa.sym} 420 0 0 0 {name=C1 value=\{28p*cscale\} m=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=vc1}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 lab=VSS}
T {integrating capacitor, 28 pF} 450 -20 0 0 0.15 0.15 {}
C {devices/capa.sym} 840 0 0 0 {name=C2 value=\{1.2p*cscale\} m=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l5 lab=VCTRL}
C {devices/lab_pin.sym} 840 30 0 1 {name=l6 lab=VSS}
T {ripple pole, 1.2 pF} 870 -20 0 0 0.15 0.15 {}
C {nfet.sym} 1260 0 0 0 {name=NFORCEBN l=20n nfin=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l7 lab=forceb}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l8 lab=FORCE}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l10 lab=VSS}
T {FORCE complement, 1 fin} 1350 -20 0 0 0.15 0.15 {}
C {pfet.sym} 1680 0 0 0 {name=NFORCEBP l=20n nfin=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l11 lab=forceb}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l12 lab=FORCE}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l14 lab=VDD}
T {FORCE complement, 1 fin} 1770 -20 0 0 0.15 0.15 {}
C {nfet.sym} 2100 0 0 0 {name=NS1IN l=20n nfin=1}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l15 lab=fsel1b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l16 lab=FSEL1}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l18 lab=VSS}
T {select complement, 1 fin} 2190 -20 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=NS1IP l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l19 lab=fsel1b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l20 lab=FSEL1}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l22 lab=VDD}
T {select complement, 1 fin} 90 180 0 0 0.15 0.15 {}
C {nfet.sym} 420 200 0 0 {name=NS0IN l=20n nfin=1}
C {devices/lab_pin.sym} 440 170 0 1 {name=l23 lab=fsel0b}
C {devices/lab_pin.sym} 400 200 0 0 {name=l24 lab=FSEL0}
C {devices/lab_pin.sym} 440 230 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l26 lab=VSS}
T {select complement, 1 fin} 510 180 0 0 0.15 0.15 {}
C {pfet.sym} 840 200 0 0 {name=NS0IP l=20n nfin=1}
C {devices/lab_pin.sym} 860 170 0 1 {name=l27 lab=fsel0b}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=FSEL0}
C {devices/lab_pin.sym} 860 230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 860 200 0 1 {name=l30 lab=VDD}
T {select complement, 1 fin} 930 180 0 0 0.15 0.15 {}
C {nfet.sym} 1260 200 0 0 {name=NLOWNA l=20n nfin=1}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l31 lab=lowb}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l32 lab=FORCE}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l33 lab=low_x}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l34 lab=VSS}
T {low tap, 1 fin} 1350 180 0 0 0.15 0.15 {}
C {nfet.sym} 1680 200 0 0 {name=NLOWNB l=20n nfin=1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l35 lab=low_x}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l36 lab=fsel1b}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l37 lab=low_y}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l38 lab=VSS}
T {low tap, 1 fin} 1770 180 0 0 0.15 0.15 {}
C {nfet.sym} 2100 200 0 0 {name=NLOWNC l=20n nfin=1}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l39 lab=low_y}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l40 lab=FSEL0}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l42 lab=VSS}
T {low tap, 1 fin} 2190 180 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=NLOWPA l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l43 lab=lowb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l44 lab=FORCE}
C {devices/lab_pin.sym} 20 430 0 1 {name=l45 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l46 lab=VDD}
T {low tap, 1 fin} 90 380 0 0 0.15 0.15 {}
C {pfet.sym} 420 400 0 0 {name=NLOWPB l=20n nfin=1}
C {devices/lab_pin.sym} 440 370 0 1 {name=l47 lab=lowb}
C {devices/lab_pin.sym} 400 400 0 0 {name=l48 lab=fsel1b}
C {devices/lab_pin.sym} 440 430 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 440 400 0 1 {name=l50 lab=VDD}
T {low tap, 1 fin} 510 380 0 0 0.15 0.15 {}
C {pfet.sym} 840 400 0 0 {name=NLOWPC l=20n nfin=1}
C {devices/lab_pin.sym} 860 370 0 1 {name=l51 lab=lowb}
C {devices/lab_pin.sym} 820 400 0 0 {name=l52 lab=FSEL0}
C {devices/lab_pin.sym} 860 430 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 860 400 0 1 {name=l54 lab=VDD}
T {low tap, 1 fin} 930 380 0 0 0.15 0.15 {}
C {nfet.sym} 1260 400 0 0 {name=NLOWIN l=20n nfin=1}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l55 lab=low}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l56 lab=lowb}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l58 lab=VSS}
T {low tap, 1 fin} 1350 380 0 0 0.15 0.15 {}
C {pfet.sym} 1680 400 0 0 {name=NLOWIP l=20n nfin=1}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l59 lab=low}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l60 lab=lowb}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l62 lab=VDD}
T {low tap, 1 fin} 1770 380 0 0 0.15 0.15 {}
C {nfet.sym} 2100 400 0 0 {name=NHIGHNA l=20n nfin=1}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l63 lab=highb}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l64 lab=FORCE}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l65 lab=high_x}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l66 lab=VSS}
T {high tap, 1 fin} 2190 380 0 0 0.15 0.15 {}
C {nfet.sym} 0 600 0 0 {name=NHIGHNB l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l67 lab=high_x}
C {devices/lab_pin.sym} -20 600 0 0 {name=l68 lab=FSEL1}
C {devices/lab_pin.sym} 20 630 0 1 {name=l69 lab=high_y}
C {devices/lab_pin.sym} 20 600 0 1 {name=l70 lab=VSS}
T {high tap, 1 fin} 90 580 0 0 0.15 0.15 {}
C {nfet.sym} 420 600 0 0 {name=NHIGHNC l=20n nfin=1}
C {devices/lab_pin.sym} 440 570 0 1 {name=l71 lab=high_y}
C {devices/lab_pin.sym} 400 600 0 0 {name=l72 lab=fsel0b}
C {devices/lab_pin.sym} 440 630 0 1 {name=l73 lab=VSS}
C {devices/lab_pin.sym} 440 600 0 1 {name=l74 lab=VSS}
T {high tap, 1 fin} 510 580 0 0 0.15 0.15 {}
C {pfet.sym} 840 600 0 0 {name=NHIGHPA l=20n nfin=1}
C {devices/lab_pin.sym} 860 570 0 1 {name=l75 lab=highb}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 lab=FORCE}
C {devices/lab_pin.sym} 860 630 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 860 600 0 1 {name=l78 lab=VDD}
T {high tap, 1 fin} 930 580 0 0 0.15 0.15 {}
C {pfet.sym} 1260 600 0 0 {name=NHIGHPB l=20n nfin=1}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l79 lab=highb}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l80 lab=FSEL1}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l82 lab=VDD}
T {high tap, 1 fin} 1350 580 0 0 0.15 0.15 {}
C {pfet.sym} 1680 600 0 0 {name=NHIGHPC l=20n nfin=1}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l83 lab=highb}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l84 lab=fsel0b}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l85 lab=VDD}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l86 lab=VDD}
T {high tap, 1 fin} 1770 580 0 0 0.15 0.15 {}
C {nfet.sym} 2100 600 0 0 {name=NHIGHIN l=20n nfin=1}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l87 lab=high}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l88 lab=highb}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l89 lab=VSS}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l90 lab=VSS}
T {high tap, 1 fin} 2190 580 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=NHIGHIP l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l91 lab=high}
C {devices/lab_pin.sym} -20 800 0 0 {name=l92 lab=highb}
C {devices/lab_pin.sym} 20 830 0 1 {name=l93 lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l94 lab=VDD}
T {high tap, 1 fin} 90 780 0 0 0.15 0.15 {}
C {pfet.sym} 420 800 0 0 {name=NEDGEPA l=20n nfin=1}
C {devices/lab_pin.sym} 440 770 0 1 {name=l95 lab=edge_x}
C {devices/lab_pin.sym} 400 800 0 0 {name=l96 lab=low}
C {devices/lab_pin.sym} 440 830 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 440 800 0 1 {name=l98 lab=VDD}
T {neither end tap, 1 fin} 510 780 0 0 0.15 0.15 {}
C {pfet.sym} 840 800 0 0 {name=NEDGEPB l=20n nfin=1}
C {devices/lab_pin.sym} 860 770 0 1 {name=l99 lab=edgeb}
C {devices/lab_pin.sym} 820 800 0 0 {name=l100 lab=high}
C {devices/lab_pin.sym} 860 830 0 1 {name=l101 lab=edge_x}
C {devices/lab_pin.sym} 860 800 0 1 {name=l102 lab=VDD}
T {neither end tap, 1 fin} 930 780 0 0 0.15 0.15 {}
C {nfet.sym} 1260 800 0 0 {name=NEDGENA l=20n nfin=1}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l103 lab=edgeb}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l104 lab=low}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l105 lab=VSS}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l106 lab=VSS}
T {neither end tap, 1 fin} 1350 780 0 0 0.15 0.15 {}
C {nfet.sym} 1680 800 0 0 {name=NEDGENB l=20n nfin=1}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l107 lab=edgeb}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l108 lab=high}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l109 lab=VSS}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l110 lab=VSS}
T {neither end tap, 1 fin} 1770 780 0 0 0.15 0.15 {}
C {nfet.sym} 2100 800 0 0 {name=NMIDNA l=20n nfin=1}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l111 lab=midb}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l112 lab=FORCE}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l113 lab=mid_x}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l114 lab=VSS}
T {mid tap, 1 fin} 2190 780 0 0 0.15 0.15 {}
C {nfet.sym} 0 1000 0 0 {name=NMIDNB l=20n nfin=1}
C {devices/lab_pin.sym} 20 970 0 1 {name=l115 lab=mid_x}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l116 lab=edgeb}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l118 lab=VSS}
T {mid tap, 1 fin} 90 980 0 0 0.15 0.15 {}
C {pfet.sym} 420 1000 0 0 {name=NMIDPA l=20n nfin=1}
C {devices/lab_pin.sym} 440 970 0 1 {name=l119 lab=midb}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l120 lab=FORCE}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l121 lab=VDD}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l122 lab=VDD}
T {mid tap, 1 fin} 510 980 0 0 0.15 0.15 {}
C {pfet.sym} 840 1000 0 0 {name=NMIDPB l=20n nfin=1}
C {devices/lab_pin.sym} 860 970 0 1 {name=l123 lab=midb}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l124 lab=edgeb}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l125 lab=VDD}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l126 lab=VDD}
T {mid tap, 1 fin} 930 980 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1000 0 0 {name=NMIDIN l=20n nfin=1}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l127 lab=mid}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l128 lab=midb}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l130 lab=VSS}
T {mid tap, 1 fin} 1350 980 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1000 0 0 {name=NMIDIP l=20n nfin=1}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l131 lab=mid}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l132 lab=midb}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l133 lab=VDD}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l134 lab=VDD}
T {mid tap, 1 fin} 1770 980 0 0 0.15 0.15 {}
C {devices/res.sym} 2100 1000 0 0 {name=RL1 value=\{2.46k*rscale\} m=1}
C {devices/lab_pin.sym} 2100 970 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 2100 1030 0 1 {name=l136 lab=tap59}
T {0.41 of the ladder} 2130 980 0 0 0.15 0.15 {}
C {devices/res.sym} 0 1200 0 0 {name=RL2 value=\{0.54k*rscale\} m=1}
C {devices/lab_pin.sym} 0 1170 0 1 {name=l137 lab=tap59}
C {devices/lab_pin.sym} 0 1230 0 1 {name=l138 lab=tap50}
T {0.09 of the ladder} 30 1180 0 0 0.15 0.15 {}
C {devices/res.sym} 420 1200 0 0 {name=RL3 value=\{0.54k*rscale\} m=1}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l139 lab=tap50}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l140 lab=tap41}
T {0.09 of the ladder} 450 1180 0 0 0.15 0.15 {}
C {devices/res.sym} 840 1200 0 0 {name=RL4 value=\{2.46k*rscale\} m=1}
C {devices/lab_pin.sym} 840 1170 0 1 {name=l141 lab=tap41}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l142 lab=VSS}
T {0.41 of the ladder, tap source at most 1.5 kOhm} 870 1180 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1200 0 0 {name=NTLON l=20n nfin=16}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l143 lab=sel}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l144 lab=low}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l145 lab=tap41}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l146 lab=VSS}
T {low tap, 16 fins} 1350 1180 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1200 0 0 {name=NTLOP l=20n nfin=16}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l147 lab=sel}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l148 lab=lowb}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l149 lab=tap41}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l150 lab=VDD}
T {low tap, 16 fins} 1770 1180 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1200 0 0 {name=NTMIN l=20n nfin=16}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l151 lab=sel}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l152 lab=mid}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l153 lab=tap50}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l154 lab=VSS}
T {mid tap, 16 fins} 2190 1180 0 0 0.15 0.15 {}
C {pfet.sym} 0 1400 0 0 {name=NTMIP l=20n nfin=16}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l155 lab=sel}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l156 lab=midb}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l157 lab=tap50}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l158 lab=VDD}
T {mid tap, 16 fins} 90 1380 0 0 0.15 0.15 {}
C {nfet.sym} 420 1400 0 0 {name=NTHIN l=20n nfin=16}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l159 lab=sel}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l160 lab=high}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l161 lab=tap59}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l162 lab=VSS}
T {high tap, 16 fins} 510 1380 0 0 0.15 0.15 {}
C {pfet.sym} 840 1400 0 0 {name=NTHIP l=20n nfin=16}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l163 lab=sel}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l164 lab=highb}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l165 lab=tap59}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l166 lab=VDD}
T {high tap, 16 fins} 930 1380 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1400 0 0 {name=NTFVN l=20n nfin=4}
C {devices/lab_pin.sym} 1280 1370 0 1 {name=l167 lab=VCTRL}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l168 lab=FORCE}
C {devices/lab_pin.sym} 1280 1430 0 1 {name=l169 lab=sel}
C {devices/lab_pin.sym} 1280 1400 0 1 {name=l170 lab=VSS}
T {ties VCTRL, 4 fins, C2 alone} 1350 1380 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1400 0 0 {name=NTFVP l=20n nfin=4}
C {devices/lab_pin.sym} 1700 1370 0 1 {name=l171 lab=VCTRL}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l172 lab=forceb}
C {devices/lab_pin.sym} 1700 1430 0 1 {name=l173 lab=sel}
C {devices/lab_pin.sym} 1700 1400 0 1 {name=l174 lab=VDD}
T {ties VCTRL, 4 fins, C2 alone} 1770 1380 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1400 0 0 {name=NTFCN l=20n nfin=16}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l175 lab=vc1}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l176 lab=FORCE}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l177 lab=sel}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l178 lab=VSS}
T {ties the C1 node, 16 fins, carries the 28 pF} 2190 1380 0 0 0.15 0.15 {}
C {pfet.sym} 0 1600 0 0 {name=NTFCP l=20n nfin=16}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l179 lab=vc1}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l180 lab=forceb}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l181 lab=sel}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l182 lab=VDD}
T {ties the C1 node, 16 fins, carries the 28 pF} 90 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 420 1600 0 0 {name=CW_EDGE_X value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l183 lab=edge_x}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l184 lab=VSS}
C {devices/capa.sym} 840 1600 0 0 {name=CW_EDGEB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 1570 0 1 {name=l185 lab=edgeb}
C {devices/lab_pin.sym} 840 1630 0 1 {name=l186 lab=VSS}
C {devices/capa.sym} 1260 1600 0 0 {name=CW_FORCEB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 1570 0 1 {name=l187 lab=forceb}
C {devices/lab_pin.sym} 1260 1630 0 1 {name=l188 lab=VSS}
C {devices/capa.sym} 1680 1600 0 0 {name=CW_FSEL0B value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 1570 0 1 {name=l189 lab=fsel0b}
C {devices/lab_pin.sym} 1680 1630 0 1 {name=l190 lab=VSS}
C {devices/capa.sym} 2100 1600 0 0 {name=CW_FSEL1B value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 1570 0 1 {name=l191 lab=fsel1b}
C {devices/lab_pin.sym} 2100 1630 0 1 {name=l192 lab=VSS}
C {devices/capa.sym} 0 1800 0 0 {name=CW_HIGH value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1770 0 1 {name=l193 lab=high}
C {devices/lab_pin.sym} 0 1830 0 1 {name=l194 lab=VSS}
C {devices/capa.sym} 420 1800 0 0 {name=CW_HIGH_X value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l195 lab=high_x}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l196 lab=VSS}
C {devices/capa.sym} 840 1800 0 0 {name=CW_HIGH_Y value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 1770 0 1 {name=l197 lab=high_y}
C {devices/lab_pin.sym} 840 1830 0 1 {name=l198 lab=VSS}
C {devices/capa.sym} 1260 1800 0 0 {name=CW_HIGHB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 1770 0 1 {name=l199 lab=highb}
C {devices/lab_pin.sym} 1260 1830 0 1 {name=l200 lab=VSS}
C {devices/capa.sym} 1680 1800 0 0 {name=CW_LOW value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 1770 0 1 {name=l201 lab=low}
C {devices/lab_pin.sym} 1680 1830 0 1 {name=l202 lab=VSS}
C {devices/capa.sym} 2100 1800 0 0 {name=CW_LOW_X value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 1770 0 1 {name=l203 lab=low_x}
C {devices/lab_pin.sym} 2100 1830 0 1 {name=l204 lab=VSS}
C {devices/capa.sym} 0 2000 0 0 {name=CW_LOW_Y value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1970 0 1 {name=l205 lab=low_y}
C {devices/lab_pin.sym} 0 2030 0 1 {name=l206 lab=VSS}
C {devices/capa.sym} 420 2000 0 0 {name=CW_LOWB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l207 lab=lowb}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l208 lab=VSS}
C {devices/capa.sym} 840 2000 0 0 {name=CW_MID value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 1970 0 1 {name=l209 lab=mid}
C {devices/lab_pin.sym} 840 2030 0 1 {name=l210 lab=VSS}
C {devices/capa.sym} 1260 2000 0 0 {name=CW_MID_X value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 1970 0 1 {name=l211 lab=mid_x}
C {devices/lab_pin.sym} 1260 2030 0 1 {name=l212 lab=VSS}
C {devices/capa.sym} 1680 2000 0 0 {name=CW_MIDB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 1970 0 1 {name=l213 lab=midb}
C {devices/lab_pin.sym} 1680 2030 0 1 {name=l214 lab=VSS}
C {devices/capa.sym} 2100 2000 0 0 {name=CW_SEL value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 1970 0 1 {name=l215 lab=sel}
C {devices/lab_pin.sym} 2100 2030 0 1 {name=l216 lab=VSS}
C {devices/capa.sym} 0 2200 0 0 {name=CW_TAP41 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l217 lab=tap41}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l218 lab=VSS}
C {devices/capa.sym} 420 2200 0 0 {name=CW_TAP50 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l219 lab=tap50}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l220 lab=VSS}
C {devices/capa.sym} 840 2200 0 0 {name=CW_TAP59 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 2170 0 1 {name=l221 lab=tap59}
C {devices/lab_pin.sym} 840 2230 0 1 {name=l222 lab=VSS}
C {devices/capa.sym} 1260 2200 0 0 {name=CW_VC1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 2170 0 1 {name=l223 lab=vc1}
C {devices/lab_pin.sym} 1260 2230 0 1 {name=l224 lab=VSS}
