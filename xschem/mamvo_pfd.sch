v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=REF}
C {devices/ipin.sym} -400 -1180 0 0 {name=p2 lab=FB}
C {devices/opin.sym} -400 -1160 0 0 {name=p3 lab=UP}
C {devices/opin.sym} -400 -1140 0 0 {name=p4 lab=UPB}
C {devices/opin.sym} -400 -1120 0 0 {name=p5 lab=DN}
C {devices/opin.sym} -400 -1100 0 0 {name=p6 lab=DNB}
C {devices/iopin.sym} -400 -1080 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -400 -1060 0 0 {name=p8 lab=VSS}
T {Tristate PFD: two static resettable flip-flops with D tied high, and a delayed AND for reset} 0 -1460 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=NUCKBN l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=u_ckb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=REF}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {input buffer, 2 fins, light load on the source} 90 -20 0 0 0.15 0.15 {}
C {pfet.sym} 420 0 0 0 {name=NUCKBP l=20n nfin=2}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=u_ckb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=REF}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {input buffer, 2 fins, light load on the source} 510 -20 0 0 0.15 0.15 {}
C {nfet.sym} 840 0 0 0 {name=NUCKN l=20n nfin=2}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=u_ck}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=u_ckb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VSS}
T {local clock, drives 4 clocked gates} 930 -20 0 0 0.15 0.15 {}
C {pfet.sym} 1260 0 0 0 {name=NUCKP l=20n nfin=2}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=u_ck}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=u_ckb}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VDD}
T {local clock, drives 4 clocked gates} 1350 -20 0 0 0.15 0.15 {}
C {nfet.sym} 1680 0 0 0 {name=NUMD l=20n nfin=1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=u_ma}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=u_ckb}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {writes the tied-high D while the clock is low} 1770 -20 0 0 0.15 0.15 {}
C {pfet.sym} 2100 0 0 0 {name=NUMQPA l=20n nfin=2}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=umq_x}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=u_ma}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=VDD}
T {master, reset clears it} 2190 -20 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=NUMQPB l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=u_mq}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=rst}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=umq_x}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
T {master, reset clears it} 90 180 0 0 0.15 0.15 {}
C {nfet.sym} 420 200 0 0 {name=NUMQNA l=20n nfin=1}
C {devices/lab_pin.sym} 440 170 0 1 {name=l29 lab=u_mq}
C {devices/lab_pin.sym} 400 200 0 0 {name=l30 lab=u_ma}
C {devices/lab_pin.sym} 440 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l32 lab=VSS}
T {master, reset clears it} 510 180 0 0 0.15 0.15 {}
C {nfet.sym} 840 200 0 0 {name=NUMQNB l=20n nfin=1}
C {devices/lab_pin.sym} 860 170 0 1 {name=l33 lab=u_mq}
C {devices/lab_pin.sym} 820 200 0 0 {name=l34 lab=rst}
C {devices/lab_pin.sym} 860 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 860 200 0 1 {name=l36 lab=VSS}
T {master, reset clears it} 930 180 0 0 0.15 0.15 {}
C {nfet.sym} 1260 200 0 0 {name=NUMKNA l=20n nfin=1}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l37 lab=umk_n}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l38 lab=u_mq}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l40 lab=VSS}
T {master keeper, 1 fin, weaker than the writer} 1350 180 0 0 0.15 0.15 {}
C {nfet.sym} 1680 200 0 0 {name=NUMKNE l=20n nfin=1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l41 lab=u_ma}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l42 lab=u_ck}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l43 lab=umk_n}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l44 lab=VSS}
T {master keeper, 1 fin, weaker than the writer} 1770 180 0 0 0.15 0.15 {}
C {pfet.sym} 2100 200 0 0 {name=NUMKPA l=20n nfin=1}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l45 lab=umk_p}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l46 lab=u_mq}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l48 lab=VDD}
T {master keeper, 1 fin, weaker than the writer} 2190 180 0 0 0.15 0.15 {}
C {pfet.sym} 0 400 0 0 {name=NUMKPE l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=u_ma}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=u_ckb}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=umk_p}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=VDD}
T {master keeper, 1 fin, weaker than the writer} 90 380 0 0 0.15 0.15 {}
C {nfet.sym} 420 400 0 0 {name=NUSWNA l=20n nfin=1}
C {devices/lab_pin.sym} 440 370 0 1 {name=l53 lab=usw_n}
C {devices/lab_pin.sym} 400 400 0 0 {name=l54 lab=u_mq}
C {devices/lab_pin.sym} 440 430 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 440 400 0 1 {name=l56 lab=VSS}
T {slave write, 1 fin} 510 380 0 0 0.15 0.15 {}
C {nfet.sym} 840 400 0 0 {name=NUSWNE l=20n nfin=1}
C {devices/lab_pin.sym} 860 370 0 1 {name=l57 lab=u_sb}
C {devices/lab_pin.sym} 820 400 0 0 {name=l58 lab=u_ck}
C {devices/lab_pin.sym} 860 430 0 1 {name=l59 lab=usw_n}
C {devices/lab_pin.sym} 860 400 0 1 {name=l60 lab=VSS}
T {slave write, 1 fin} 930 380 0 0 0.15 0.15 {}
C {pfet.sym} 1260 400 0 0 {name=NUSWPA l=20n nfin=1}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l61 lab=usw_p}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l62 lab=u_mq}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l64 lab=VDD}
T {slave write, 1 fin} 1350 380 0 0 0.15 0.15 {}
C {pfet.sym} 1680 400 0 0 {name=NUSWPE l=20n nfin=1}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l65 lab=u_sb}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l66 lab=u_ckb}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l67 lab=usw_p}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l68 lab=VDD}
T {slave write, 1 fin} 1770 380 0 0 0.15 0.15 {}
C {pfet.sym} 2100 400 0 0 {name=NUSQPA l=20n nfin=2}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l69 lab=usq_x}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l70 lab=u_sb}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l72 lab=VDD}
T {slave, reset clears it} 2190 380 0 0 0.15 0.15 {}
C {pfet.sym} 0 600 0 0 {name=NUSQPB l=20n nfin=2}
C {devices/lab_pin.sym} 20 570 0 1 {name=l73 lab=u_q}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=rst}
C {devices/lab_pin.sym} 20 630 0 1 {name=l75 lab=usq_x}
C {devices/lab_pin.sym} 20 600 0 1 {name=l76 lab=VDD}
T {slave, reset clears it} 90 580 0 0 0.15 0.15 {}
C {nfet.sym} 420 600 0 0 {name=NUSQNA l=20n nfin=1}
C {devices/lab_pin.sym} 440 570 0 1 {name=l77 lab=u_q}
C {devices/lab_pin.sym} 400 600 0 0 {name=l78 lab=u_sb}
C {devices/lab_pin.sym} 440 630 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 440 600 0 1 {name=l80 lab=VSS}
T {slave, reset clears it} 510 580 0 0 0.15 0.15 {}
C {nfet.sym} 840 600 0 0 {name=NUSQNB l=20n nfin=1}
C {devices/lab_pin.sym} 860 570 0 1 {name=l81 lab=u_q}
C {devices/lab_pin.sym} 820 600 0 0 {name=l82 lab=rst}
C {devices/lab_pin.sym} 860 630 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 860 600 0 1 {name=l84 lab=VSS}
T {slave, reset clears it} 930 580 0 0 0.15 0.15 {}
C {nfet.sym} 1260 600 0 0 {name=NUSKNA l=20n nfin=1}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l85 lab=usk_n}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l86 lab=u_q}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l88 lab=VSS}
T {slave keeper, 1 fin} 1350 580 0 0 0.15 0.15 {}
C {nfet.sym} 1680 600 0 0 {name=NUSKNE l=20n nfin=1}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l89 lab=u_sb}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l90 lab=u_ckb}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l91 lab=usk_n}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l92 lab=VSS}
T {slave keeper, 1 fin} 1770 580 0 0 0.15 0.15 {}
C {pfet.sym} 2100 600 0 0 {name=NUSKPA l=20n nfin=1}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l93 lab=usk_p}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l94 lab=u_q}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l96 lab=VDD}
T {slave keeper, 1 fin} 2190 580 0 0 0.15 0.15 {}
C {pfet.sym} 0 800 0 0 {name=NUSKPE l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l97 lab=u_sb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l98 lab=u_ck}
C {devices/lab_pin.sym} 20 830 0 1 {name=l99 lab=usk_p}
C {devices/lab_pin.sym} 20 800 0 1 {name=l100 lab=VDD}
T {slave keeper, 1 fin} 90 780 0 0 0.15 0.15 {}
C {nfet.sym} 420 800 0 0 {name=NUO1N l=20n nfin=3}
C {devices/lab_pin.sym} 440 770 0 1 {name=l101 lab=u_qb}
C {devices/lab_pin.sym} 400 800 0 0 {name=l102 lab=u_q}
C {devices/lab_pin.sym} 440 830 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 440 800 0 1 {name=l104 lab=VSS}
T {first of two, 3 fins, fan-out 4} 510 780 0 0 0.15 0.15 {}
C {pfet.sym} 840 800 0 0 {name=NUO1P l=20n nfin=3}
C {devices/lab_pin.sym} 860 770 0 1 {name=l105 lab=u_qb}
C {devices/lab_pin.sym} 820 800 0 0 {name=l106 lab=u_q}
C {devices/lab_pin.sym} 860 830 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 860 800 0 1 {name=l108 lab=VDD}
T {first of two, 3 fins, fan-out 4} 930 780 0 0 0.15 0.15 {}
C {nfet.sym} 1260 800 0 0 {name=NUO2N l=20n nfin=12}
C {devices/lab_pin.sym} 1280 770 0 1 {name=l109 lab=UP}
C {devices/lab_pin.sym} 1240 800 0 0 {name=l110 lab=u_qb}
C {devices/lab_pin.sym} 1280 830 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1280 800 0 1 {name=l112 lab=VSS}
T {drives 32 switch fins, 12 fins for sharp edges} 1350 780 0 0 0.15 0.15 {}
C {pfet.sym} 1680 800 0 0 {name=NUO2P l=20n nfin=12}
C {devices/lab_pin.sym} 1700 770 0 1 {name=l113 lab=UP}
C {devices/lab_pin.sym} 1660 800 0 0 {name=l114 lab=u_qb}
C {devices/lab_pin.sym} 1700 830 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1700 800 0 1 {name=l116 lab=VDD}
T {drives 32 switch fins, 12 fins for sharp edges} 1770 780 0 0 0.15 0.15 {}
C {nfet.sym} 2100 800 0 0 {name=NUOTN l=20n nfin=3}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l117 lab=u_qd}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l119 lab=u_q}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l120 lab=VSS}
T {always-on pass gate, matches one inverter delay} 2190 780 0 0 0.15 0.15 {}
C {pfet.sym} 0 1000 0 0 {name=NUOTP l=20n nfin=3}
C {devices/lab_pin.sym} 20 970 0 1 {name=l121 lab=u_qd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l122 lab=VSS}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l123 lab=u_q}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l124 lab=VDD}
T {always-on pass gate, matches one inverter delay} 90 980 0 0 0.15 0.15 {}
C {nfet.sym} 420 1000 0 0 {name=NUO3N l=20n nfin=12}
C {devices/lab_pin.sym} 440 970 0 1 {name=l125 lab=UPB}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l126 lab=u_qd}
C {devices/lab_pin.sym} 440 1030 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 440 1000 0 1 {name=l128 lab=VSS}
T {drives 32 switch fins, 12 fins for sharp edges} 510 980 0 0 0.15 0.15 {}
C {pfet.sym} 840 1000 0 0 {name=NUO3P l=20n nfin=12}
C {devices/lab_pin.sym} 860 970 0 1 {name=l129 lab=UPB}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l130 lab=u_qd}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l132 lab=VDD}
T {drives 32 switch fins, 12 fins for sharp edges} 930 980 0 0 0.15 0.15 {}
C {nfet.sym} 1260 1000 0 0 {name=NDCKBN l=20n nfin=2}
C {devices/lab_pin.sym} 1280 970 0 1 {name=l133 lab=d_ckb}
C {devices/lab_pin.sym} 1240 1000 0 0 {name=l134 lab=FB}
C {devices/lab_pin.sym} 1280 1030 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1280 1000 0 1 {name=l136 lab=VSS}
T {input buffer, 2 fins, light load on the source} 1350 980 0 0 0.15 0.15 {}
C {pfet.sym} 1680 1000 0 0 {name=NDCKBP l=20n nfin=2}
C {devices/lab_pin.sym} 1700 970 0 1 {name=l137 lab=d_ckb}
C {devices/lab_pin.sym} 1660 1000 0 0 {name=l138 lab=FB}
C {devices/lab_pin.sym} 1700 1030 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1700 1000 0 1 {name=l140 lab=VDD}
T {input buffer, 2 fins, light load on the source} 1770 980 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1000 0 0 {name=NDCKN l=20n nfin=2}
C {devices/lab_pin.sym} 2120 970 0 1 {name=l141 lab=d_ck}
C {devices/lab_pin.sym} 2080 1000 0 0 {name=l142 lab=d_ckb}
C {devices/lab_pin.sym} 2120 1030 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2120 1000 0 1 {name=l144 lab=VSS}
T {local clock, drives 4 clocked gates} 2190 980 0 0 0.15 0.15 {}
C {pfet.sym} 0 1200 0 0 {name=NDCKP l=20n nfin=2}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l145 lab=d_ck}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l146 lab=d_ckb}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l148 lab=VDD}
T {local clock, drives 4 clocked gates} 90 1180 0 0 0.15 0.15 {}
C {nfet.sym} 420 1200 0 0 {name=NDMD l=20n nfin=1}
C {devices/lab_pin.sym} 440 1170 0 1 {name=l149 lab=d_ma}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l150 lab=d_ckb}
C {devices/lab_pin.sym} 440 1230 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 440 1200 0 1 {name=l152 lab=VSS}
T {writes the tied-high D while the clock is low} 510 1180 0 0 0.15 0.15 {}
C {pfet.sym} 840 1200 0 0 {name=NDMQPA l=20n nfin=2}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l153 lab=dmq_x}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l154 lab=d_ma}
C {devices/lab_pin.sym} 860 1230 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l156 lab=VDD}
T {master, reset clears it} 930 1180 0 0 0.15 0.15 {}
C {pfet.sym} 1260 1200 0 0 {name=NDMQPB l=20n nfin=2}
C {devices/lab_pin.sym} 1280 1170 0 1 {name=l157 lab=d_mq}
C {devices/lab_pin.sym} 1240 1200 0 0 {name=l158 lab=rst}
C {devices/lab_pin.sym} 1280 1230 0 1 {name=l159 lab=dmq_x}
C {devices/lab_pin.sym} 1280 1200 0 1 {name=l160 lab=VDD}
T {master, reset clears it} 1350 1180 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1200 0 0 {name=NDMQNA l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1170 0 1 {name=l161 lab=d_mq}
C {devices/lab_pin.sym} 1660 1200 0 0 {name=l162 lab=d_ma}
C {devices/lab_pin.sym} 1700 1230 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 1700 1200 0 1 {name=l164 lab=VSS}
T {master, reset clears it} 1770 1180 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1200 0 0 {name=NDMQNB l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1170 0 1 {name=l165 lab=d_mq}
C {devices/lab_pin.sym} 2080 1200 0 0 {name=l166 lab=rst}
C {devices/lab_pin.sym} 2120 1230 0 1 {name=l167 lab=VSS}
C {devices/lab_pin.sym} 2120 1200 0 1 {name=l168 lab=VSS}
T {master, reset clears it} 2190 1180 0 0 0.15 0.15 {}
C {nfet.sym} 0 1400 0 0 {name=NDMKNA l=20n nfin=1}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l169 lab=dmk_n}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l170 lab=d_mq}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l171 lab=VSS}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l172 lab=VSS}
T {master keeper, 1 fin, weaker than the writer} 90 1380 0 0 0.15 0.15 {}
C {nfet.sym} 420 1400 0 0 {name=NDMKNE l=20n nfin=1}
C {devices/lab_pin.sym} 440 1370 0 1 {name=l173 lab=d_ma}
C {devices/lab_pin.sym} 400 1400 0 0 {name=l174 lab=d_ck}
C {devices/lab_pin.sym} 440 1430 0 1 {name=l175 lab=dmk_n}
C {devices/lab_pin.sym} 440 1400 0 1 {name=l176 lab=VSS}
T {master keeper, 1 fin, weaker than the writer} 510 1380 0 0 0.15 0.15 {}
C {pfet.sym} 840 1400 0 0 {name=NDMKPA l=20n nfin=1}
C {devices/lab_pin.sym} 860 1370 0 1 {name=l177 lab=dmk_p}
C {devices/lab_pin.sym} 820 1400 0 0 {name=l178 lab=d_mq}
C {devices/lab_pin.sym} 860 1430 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l180 lab=VDD}
T {master keeper, 1 fin, weaker than the writer} 930 1380 0 0 0.15 0.15 {}
C {pfet.sym} 1260 1400 0 0 {name=NDMKPE l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1370 0 1 {name=l181 lab=d_ma}
C {devices/lab_pin.sym} 1240 1400 0 0 {name=l182 lab=d_ckb}
C {devices/lab_pin.sym} 1280 1430 0 1 {name=l183 lab=dmk_p}
C {devices/lab_pin.sym} 1280 1400 0 1 {name=l184 lab=VDD}
T {master keeper, 1 fin, weaker than the writer} 1350 1380 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1400 0 0 {name=NDSWNA l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1370 0 1 {name=l185 lab=dsw_n}
C {devices/lab_pin.sym} 1660 1400 0 0 {name=l186 lab=d_mq}
C {devices/lab_pin.sym} 1700 1430 0 1 {name=l187 lab=VSS}
C {devices/lab_pin.sym} 1700 1400 0 1 {name=l188 lab=VSS}
T {slave write, 1 fin} 1770 1380 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1400 0 0 {name=NDSWNE l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1370 0 1 {name=l189 lab=d_sb}
C {devices/lab_pin.sym} 2080 1400 0 0 {name=l190 lab=d_ck}
C {devices/lab_pin.sym} 2120 1430 0 1 {name=l191 lab=dsw_n}
C {devices/lab_pin.sym} 2120 1400 0 1 {name=l192 lab=VSS}
T {slave write, 1 fin} 2190 1380 0 0 0.15 0.15 {}
C {pfet.sym} 0 1600 0 0 {name=NDSWPA l=20n nfin=1}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l193 lab=dsw_p}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l194 lab=d_mq}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l196 lab=VDD}
T {slave write, 1 fin} 90 1580 0 0 0.15 0.15 {}
C {pfet.sym} 420 1600 0 0 {name=NDSWPE l=20n nfin=1}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l197 lab=d_sb}
C {devices/lab_pin.sym} 400 1600 0 0 {name=l198 lab=d_ckb}
C {devices/lab_pin.sym} 440 1630 0 1 {name=l199 lab=dsw_p}
C {devices/lab_pin.sym} 440 1600 0 1 {name=l200 lab=VDD}
T {slave write, 1 fin} 510 1580 0 0 0.15 0.15 {}
C {pfet.sym} 840 1600 0 0 {name=NDSQPA l=20n nfin=2}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l201 lab=dsq_x}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l202 lab=d_sb}
C {devices/lab_pin.sym} 860 1630 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l204 lab=VDD}
T {slave, reset clears it} 930 1580 0 0 0.15 0.15 {}
C {pfet.sym} 1260 1600 0 0 {name=NDSQPB l=20n nfin=2}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l205 lab=d_q}
C {devices/lab_pin.sym} 1240 1600 0 0 {name=l206 lab=rst}
C {devices/lab_pin.sym} 1280 1630 0 1 {name=l207 lab=dsq_x}
C {devices/lab_pin.sym} 1280 1600 0 1 {name=l208 lab=VDD}
T {slave, reset clears it} 1350 1580 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1600 0 0 {name=NDSQNA l=20n nfin=1}
C {devices/lab_pin.sym} 1700 1570 0 1 {name=l209 lab=d_q}
C {devices/lab_pin.sym} 1660 1600 0 0 {name=l210 lab=d_sb}
C {devices/lab_pin.sym} 1700 1630 0 1 {name=l211 lab=VSS}
C {devices/lab_pin.sym} 1700 1600 0 1 {name=l212 lab=VSS}
T {slave, reset clears it} 1770 1580 0 0 0.15 0.15 {}
C {nfet.sym} 2100 1600 0 0 {name=NDSQNB l=20n nfin=1}
C {devices/lab_pin.sym} 2120 1570 0 1 {name=l213 lab=d_q}
C {devices/lab_pin.sym} 2080 1600 0 0 {name=l214 lab=rst}
C {devices/lab_pin.sym} 2120 1630 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 2120 1600 0 1 {name=l216 lab=VSS}
T {slave, reset clears it} 2190 1580 0 0 0.15 0.15 {}
C {nfet.sym} 0 1800 0 0 {name=NDSKNA l=20n nfin=1}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l217 lab=dsk_n}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l218 lab=d_q}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l219 lab=VSS}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l220 lab=VSS}
T {slave keeper, 1 fin} 90 1780 0 0 0.15 0.15 {}
C {nfet.sym} 420 1800 0 0 {name=NDSKNE l=20n nfin=1}
C {devices/lab_pin.sym} 440 1770 0 1 {name=l221 lab=d_sb}
C {devices/lab_pin.sym} 400 1800 0 0 {name=l222 lab=d_ckb}
C {devices/lab_pin.sym} 440 1830 0 1 {name=l223 lab=dsk_n}
C {devices/lab_pin.sym} 440 1800 0 1 {name=l224 lab=VSS}
T {slave keeper, 1 fin} 510 1780 0 0 0.15 0.15 {}
C {pfet.sym} 840 1800 0 0 {name=NDSKPA l=20n nfin=1}
C {devices/lab_pin.sym} 860 1770 0 1 {name=l225 lab=dsk_p}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l226 lab=d_q}
C {devices/lab_pin.sym} 860 1830 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l228 lab=VDD}
T {slave keeper, 1 fin} 930 1780 0 0 0.15 0.15 {}
C {pfet.sym} 1260 1800 0 0 {name=NDSKPE l=20n nfin=1}
C {devices/lab_pin.sym} 1280 1770 0 1 {name=l229 lab=d_sb}
C {devices/lab_pin.sym} 1240 1800 0 0 {name=l230 lab=d_ck}
C {devices/lab_pin.sym} 1280 1830 0 1 {name=l231 lab=dsk_p}
C {devices/lab_pin.sym} 1280 1800 0 1 {name=l232 lab=VDD}
T {slave keeper, 1 fin} 1350 1780 0 0 0.15 0.15 {}
C {nfet.sym} 1680 1800 0 0 {name=NDO1N l=20n nfin=3}
C {devices/lab_pin.sym} 1700 1770 0 1 {name=l233 lab=d_qb}
C {devices/lab_pin.sym} 1660 1800 0 0 {name=l234 lab=d_q}
C {devices/lab_pin.sym} 1700 1830 0 1 {name=l235 lab=VSS}
C {devices/lab_pin.sym} 1700 1800 0 1 {name=l236 lab=VSS}
T {first of two, 3 fins, fan-out 4} 1770 1780 0 0 0.15 0.15 {}
C {pfet.sym} 2100 1800 0 0 {name=NDO1P l=20n nfin=3}
C {devices/lab_pin.sym} 2120 1770 0 1 {name=l237 lab=d_qb}
C {devices/lab_pin.sym} 2080 1800 0 0 {name=l238 lab=d_q}
C {devices/lab_pin.sym} 2120 1830 0 1 {name=l239 lab=VDD}
C {devices/lab_pin.sym} 2120 1800 0 1 {name=l240 lab=VDD}
T {first of two, 3 fins, fan-out 4} 2190 1780 0 0 0.15 0.15 {}
C {nfet.sym} 0 2000 0 0 {name=NDO2N l=20n nfin=12}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l241 lab=DN}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l242 lab=d_qb}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l243 lab=VSS}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l244 lab=VSS}
T {drives 32 switch fins, 12 fins for sharp edges} 90 1980 0 0 0.15 0.15 {}
C {pfet.sym} 420 2000 0 0 {name=NDO2P l=20n nfin=12}
C {devices/lab_pin.sym} 440 1970 0 1 {name=l245 lab=DN}
C {devices/lab_pin.sym} 400 2000 0 0 {name=l246 lab=d_qb}
C {devices/lab_pin.sym} 440 2030 0 1 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 440 2000 0 1 {name=l248 lab=VDD}
T {drives 32 switch fins, 12 fins for sharp edges} 510 1980 0 0 0.15 0.15 {}
C {nfet.sym} 840 2000 0 0 {name=NDOTN l=20n nfin=3}
C {devices/lab_pin.sym} 860 1970 0 1 {name=l249 lab=d_qd}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l250 lab=VDD}
C {devices/lab_pin.sym} 860 2030 0 1 {name=l251 lab=d_q}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l252 lab=VSS}
T {always-on pass gate, matches one inverter delay} 930 1980 0 0 0.15 0.15 {}
C {pfet.sym} 1260 2000 0 0 {name=NDOTP l=20n nfin=3}
C {devices/lab_pin.sym} 1280 1970 0 1 {name=l253 lab=d_qd}
C {devices/lab_pin.sym} 1240 2000 0 0 {name=l254 lab=VSS}
C {devices/lab_pin.sym} 1280 2030 0 1 {name=l255 lab=d_q}
C {devices/lab_pin.sym} 1280 2000 0 1 {name=l256 lab=VDD}
T {always-on pass gate, matches one inverter delay} 1350 1980 0 0 0.15 0.15 {}
C {nfet.sym} 1680 2000 0 0 {name=NDO3N l=20n nfin=12}
C {devices/lab_pin.sym} 1700 1970 0 1 {name=l257 lab=DNB}
C {devices/lab_pin.sym} 1660 2000 0 0 {name=l258 lab=d_qd}
C {devices/lab_pin.sym} 1700 2030 0 1 {name=l259 lab=VSS}
C {devices/lab_pin.sym} 1700 2000 0 1 {name=l260 lab=VSS}
T {drives 32 switch fins, 12 fins for sharp edges} 1770 1980 0 0 0.15 0.15 {}
C {pfet.sym} 2100 2000 0 0 {name=NDO3P l=20n nfin=12}
C {devices/lab_pin.sym} 2120 1970 0 1 {name=l261 lab=DNB}
C {devices/lab_pin.sym} 2080 2000 0 0 {name=l262 lab=d_qd}
C {devices/lab_pin.sym} 2120 2030 0 1 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 2120 2000 0 1 {name=l264 lab=VDD}
T {drives 32 switch fins, 12 fins for sharp edges} 2190 1980 0 0 0.15 0.15 {}
C {nfet.sym} 0 2200 0 0 {name=NRANA l=20n nfin=2}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l265 lab=rst_a}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l266 lab=u_q}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l267 lab=ra_x}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l268 lab=VSS}
T {both flip-flops set} 90 2180 0 0 0.15 0.15 {}
C {nfet.sym} 420 2200 0 0 {name=NRANB l=20n nfin=2}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l269 lab=ra_x}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l270 lab=d_q}
C {devices/lab_pin.sym} 440 2230 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 440 2200 0 1 {name=l272 lab=VSS}
T {both flip-flops set} 510 2180 0 0 0.15 0.15 {}
C {pfet.sym} 840 2200 0 0 {name=NRAPA l=20n nfin=1}
C {devices/lab_pin.sym} 860 2170 0 1 {name=l273 lab=rst_a}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l274 lab=u_q}
C {devices/lab_pin.sym} 860 2230 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l276 lab=VDD}
T {both flip-flops set} 930 2180 0 0 0.15 0.15 {}
C {pfet.sym} 1260 2200 0 0 {name=NRAPB l=20n nfin=1}
C {devices/lab_pin.sym} 1280 2170 0 1 {name=l277 lab=rst_a}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=l278 lab=d_q}
C {devices/lab_pin.sym} 1280 2230 0 1 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 1280 2200 0 1 {name=l280 lab=VDD}
T {both flip-flops set} 1350 2180 0 0 0.15 0.15 {}
C {nfet.sym} 1680 2200 0 0 {name=NRD1N l=40n nfin=1}
C {devices/lab_pin.sym} 1700 2170 0 1 {name=l281 lab=rst_b}
C {devices/lab_pin.sym} 1660 2200 0 0 {name=l282 lab=rst_a}
C {devices/lab_pin.sym} 1700 2230 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 1700 2200 0 1 {name=l284 lab=VSS}
T {delay, 40 nm length slows each stage} 1770 2180 0 0 0.15 0.15 {}
C {pfet.sym} 2100 2200 0 0 {name=NRD1P l=40n nfin=1}
C {devices/lab_pin.sym} 2120 2170 0 1 {name=l285 lab=rst_b}
C {devices/lab_pin.sym} 2080 2200 0 0 {name=l286 lab=rst_a}
C {devices/lab_pin.sym} 2120 2230 0 1 {name=l287 lab=VDD}
C {devices/lab_pin.sym} 2120 2200 0 1 {name=l288 lab=VDD}
T {delay, 40 nm length slows each stage} 2190 2180 0 0 0.15 0.15 {}
C {nfet.sym} 0 2400 0 0 {name=NRD2N l=40n nfin=1}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l289 lab=rst_c}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l290 lab=rst_b}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l292 lab=VSS}
T {delay, 40 nm length} 90 2380 0 0 0.15 0.15 {}
C {pfet.sym} 420 2400 0 0 {name=NRD2P l=40n nfin=1}
C {devices/lab_pin.sym} 440 2370 0 1 {name=l293 lab=rst_c}
C {devices/lab_pin.sym} 400 2400 0 0 {name=l294 lab=rst_b}
C {devices/lab_pin.sym} 440 2430 0 1 {name=l295 lab=VDD}
C {devices/lab_pin.sym} 440 2400 0 1 {name=l296 lab=VDD}
T {delay, 40 nm length} 510 2380 0 0 0.15 0.15 {}
C {nfet.sym} 840 2400 0 0 {name=NRD3N l=20n nfin=2}
C {devices/lab_pin.sym} 860 2370 0 1 {name=l297 lab=rst}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l298 lab=rst_c}
C {devices/lab_pin.sym} 860 2430 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 860 2400 0 1 {name=l300 lab=VSS}
T {drives four NOR inputs, 2 fins} 930 2380 0 0 0.15 0.15 {}
C {pfet.sym} 1260 2400 0 0 {name=NRD3P l=20n nfin=2}
C {devices/lab_pin.sym} 1280 2370 0 1 {name=l301 lab=rst}
C {devices/lab_pin.sym} 1240 2400 0 0 {name=l302 lab=rst_c}
C {devices/lab_pin.sym} 1280 2430 0 1 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 1280 2400 0 1 {name=l304 lab=VDD}
T {drives four NOR inputs, 2 fins} 1350 2380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1680 2400 0 0 {name=CW_D_CK value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 2370 0 1 {name=l305 lab=d_ck}
C {devices/lab_pin.sym} 1680 2430 0 1 {name=l306 lab=VSS}
C {devices/capa.sym} 2100 2400 0 0 {name=CW_D_CKB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 2370 0 1 {name=l307 lab=d_ckb}
C {devices/lab_pin.sym} 2100 2430 0 1 {name=l308 lab=VSS}
C {devices/capa.sym} 0 2600 0 0 {name=CW_D_MA value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 2570 0 1 {name=l309 lab=d_ma}
C {devices/lab_pin.sym} 0 2630 0 1 {name=l310 lab=VSS}
C {devices/capa.sym} 420 2600 0 0 {name=CW_D_MQ value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 2570 0 1 {name=l311 lab=d_mq}
C {devices/lab_pin.sym} 420 2630 0 1 {name=l312 lab=VSS}
C {devices/capa.sym} 840 2600 0 0 {name=CW_D_Q value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 2570 0 1 {name=l313 lab=d_q}
C {devices/lab_pin.sym} 840 2630 0 1 {name=l314 lab=VSS}
C {devices/capa.sym} 1260 2600 0 0 {name=CW_D_QB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 2570 0 1 {name=l315 lab=d_qb}
C {devices/lab_pin.sym} 1260 2630 0 1 {name=l316 lab=VSS}
C {devices/capa.sym} 1680 2600 0 0 {name=CW_D_QD value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 2570 0 1 {name=l317 lab=d_qd}
C {devices/lab_pin.sym} 1680 2630 0 1 {name=l318 lab=VSS}
C {devices/capa.sym} 2100 2600 0 0 {name=CW_D_SB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 2570 0 1 {name=l319 lab=d_sb}
C {devices/lab_pin.sym} 2100 2630 0 1 {name=l320 lab=VSS}
C {devices/capa.sym} 0 2800 0 0 {name=CW_DMK_N value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l321 lab=dmk_n}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l322 lab=VSS}
C {devices/capa.sym} 420 2800 0 0 {name=CW_DMK_P value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 2770 0 1 {name=l323 lab=dmk_p}
C {devices/lab_pin.sym} 420 2830 0 1 {name=l324 lab=VSS}
C {devices/capa.sym} 840 2800 0 0 {name=CW_DMQ_X value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 2770 0 1 {name=l325 lab=dmq_x}
C {devices/lab_pin.sym} 840 2830 0 1 {name=l326 lab=VSS}
C {devices/capa.sym} 1260 2800 0 0 {name=CW_DSK_N value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 2770 0 1 {name=l327 lab=dsk_n}
C {devices/lab_pin.sym} 1260 2830 0 1 {name=l328 lab=VSS}
C {devices/capa.sym} 1680 2800 0 0 {name=CW_DSK_P value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 2770 0 1 {name=l329 lab=dsk_p}
C {devices/lab_pin.sym} 1680 2830 0 1 {name=l330 lab=VSS}
C {devices/capa.sym} 2100 2800 0 0 {name=CW_DSQ_X value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 2770 0 1 {name=l331 lab=dsq_x}
C {devices/lab_pin.sym} 2100 2830 0 1 {name=l332 lab=VSS}
C {devices/capa.sym} 0 3000 0 0 {name=CW_DSW_N value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 2970 0 1 {name=l333 lab=dsw_n}
C {devices/lab_pin.sym} 0 3030 0 1 {name=l334 lab=VSS}
C {devices/capa.sym} 420 3000 0 0 {name=CW_DSW_P value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 2970 0 1 {name=l335 lab=dsw_p}
C {devices/lab_pin.sym} 420 3030 0 1 {name=l336 lab=VSS}
C {devices/capa.sym} 840 3000 0 0 {name=CW_RA_X value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 2970 0 1 {name=l337 lab=ra_x}
C {devices/lab_pin.sym} 840 3030 0 1 {name=l338 lab=VSS}
C {devices/capa.sym} 1260 3000 0 0 {name=CW_RST value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 2970 0 1 {name=l339 lab=rst}
C {devices/lab_pin.sym} 1260 3030 0 1 {name=l340 lab=VSS}
C {devices/capa.sym} 1680 3000 0 0 {name=CW_RST_A value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 2970 0 1 {name=l341 lab=rst_a}
C {devices/lab_pin.sym} 1680 3030 0 1 {name=l342 lab=VSS}
C {devices/capa.sym} 2100 3000 0 0 {name=CW_RST_B value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 2970 0 1 {name=l343 lab=rst_b}
C {devices/lab_pin.sym} 2100 3030 0 1 {name=l344 lab=VSS}
C {devices/capa.sym} 0 3200 0 0 {name=CW_RST_C value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 3170 0 1 {name=l345 lab=rst_c}
C {devices/lab_pin.sym} 0 3230 0 1 {name=l346 lab=VSS}
C {devices/capa.sym} 420 3200 0 0 {name=CW_U_CK value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 3170 0 1 {name=l347 lab=u_ck}
C {devices/lab_pin.sym} 420 3230 0 1 {name=l348 lab=VSS}
C {devices/capa.sym} 840 3200 0 0 {name=CW_U_CKB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 3170 0 1 {name=l349 lab=u_ckb}
C {devices/lab_pin.sym} 840 3230 0 1 {name=l350 lab=VSS}
C {devices/capa.sym} 1260 3200 0 0 {name=CW_U_MA value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 3170 0 1 {name=l351 lab=u_ma}
C {devices/lab_pin.sym} 1260 3230 0 1 {name=l352 lab=VSS}
C {devices/capa.sym} 1680 3200 0 0 {name=CW_U_MQ value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 3170 0 1 {name=l353 lab=u_mq}
C {devices/lab_pin.sym} 1680 3230 0 1 {name=l354 lab=VSS}
C {devices/capa.sym} 2100 3200 0 0 {name=CW_U_Q value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 3170 0 1 {name=l355 lab=u_q}
C {devices/lab_pin.sym} 2100 3230 0 1 {name=l356 lab=VSS}
C {devices/capa.sym} 0 3400 0 0 {name=CW_U_QB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 3370 0 1 {name=l357 lab=u_qb}
C {devices/lab_pin.sym} 0 3430 0 1 {name=l358 lab=VSS}
C {devices/capa.sym} 420 3400 0 0 {name=CW_U_QD value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 3370 0 1 {name=l359 lab=u_qd}
C {devices/lab_pin.sym} 420 3430 0 1 {name=l360 lab=VSS}
C {devices/capa.sym} 840 3400 0 0 {name=CW_U_SB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 3370 0 1 {name=l361 lab=u_sb}
C {devices/lab_pin.sym} 840 3430 0 1 {name=l362 lab=VSS}
C {devices/capa.sym} 1260 3400 0 0 {name=CW_UMK_N value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 3370 0 1 {name=l363 lab=umk_n}
C {devices/lab_pin.sym} 1260 3430 0 1 {name=l364 lab=VSS}
C {devices/capa.sym} 1680 3400 0 0 {name=CW_UMK_P value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 3370 0 1 {name=l365 lab=umk_p}
C {devices/lab_pin.sym} 1680 3430 0 1 {name=l366 lab=VSS}
C {devices/capa.sym} 2100 3400 0 0 {name=CW_UMQ_X value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 3370 0 1 {name=l367 lab=umq_x}
C {devices/lab_pin.sym} 2100 3430 0 1 {name=l368 lab=VSS}
C {devices/capa.sym} 0 3600 0 0 {name=CW_USK_N value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 3570 0 1 {name=l369 lab=usk_n}
C {devices/lab_pin.sym} 0 3630 0 1 {name=l370 lab=VSS}
C {devices/capa.sym} 420 3600 0 0 {name=CW_USK_P value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 3570 0 1 {name=l371 lab=usk_p}
C {devices/lab_pin.sym} 420 3630 0 1 {name=l372 lab=VSS}
C {devices/capa.sym} 840 3600 0 0 {name=CW_USQ_X value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 3570 0 1 {name=l373 lab=usq_x}
C {devices/lab_pin.sym} 840 3630 0 1 {name=l374 lab=VSS}
C {devices/capa.sym} 1260 3600 0 0 {name=CW_USW_N value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 3570 0 1 {name=l375 lab=usw_n}
C {devices/lab_pin.sym} 1260 3630 0 1 {name=l376 lab=VSS}
C {devices/capa.sym} 1680 3600 0 0 {name=CW_USW_P value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 3570 0 1 {name=l377 lab=usw_p}
C {devices/lab_pin.sym} 1680 3630 0 1 {name=l378 lab=VSS}
