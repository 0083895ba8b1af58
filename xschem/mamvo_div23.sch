v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 300 100 0 0 {name=NFP1 l=20n nfin=3}
C {devices/lab_pin.sym} 320 70 0 1 {name=l1 lab=toggle_x}
C {devices/lab_pin.sym} 280 100 0 0 {name=l2 lab=FIN}
C {devices/lab_pin.sym} 320 130 0 1 {name=l3 lab=toggle_s1}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=VDD}
T {clock next to toggle_x, so no charge reaches toggle_x while FIN is high} 260 145 0 0 0.2 0.2 {}
C {pfet.sym} 560 100 0 0 {name=NFP2 l=20n nfin=3}
C {devices/lab_pin.sym} 580 70 0 1 {name=l5 lab=toggle_s2}
C {devices/lab_pin.sym} 540 100 0 0 {name=l6 lab=toggle}
C {devices/lab_pin.sym} 580 130 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 580 100 0 1 {name=l8 lab=VDD}
T {three-high stack: 3 fins to reach 8 GHz} 520 145 0 0 0.2 0.2 {}
C {pfet.sym} 820 100 0 0 {name=NFP3 l=20n nfin=3}
C {devices/lab_pin.sym} 840 70 0 1 {name=l9 lab=toggle_s1}
C {devices/lab_pin.sym} 800 100 0 0 {name=l10 lab=mod}
C {devices/lab_pin.sym} 840 130 0 1 {name=l11 lab=toggle_s2}
C {devices/lab_pin.sym} 840 100 0 1 {name=l12 lab=VDD}
T {stack of the merged NOR-AND} 780 145 0 0 0.2 0.2 {}
C {pfet.sym} 1080 100 0 0 {name=NFP4 l=20n nfin=3}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l13 lab=toggle_s1}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l14 lab=P}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l15 lab=toggle_s2}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l16 lab=VDD}
T {stack of the merged NOR-AND} 1040 145 0 0 0.2 0.2 {}
C {nfet.sym} 1340 100 0 0 {name=NFN1 l=20n nfin=2}
C {devices/lab_pin.sym} 1360 70 0 1 {name=l17 lab=toggle_x}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l18 lab=toggle}
C {devices/lab_pin.sym} 1360 130 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1360 100 0 1 {name=l20 lab=VSS}
T {toggle pull-down} 1300 145 0 0 0.2 0.2 {}
C {nfet.sym} 1600 100 0 0 {name=NFN2 l=20n nfin=2}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l21 lab=toggle_x}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l22 lab=mod}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l23 lab=toggle_s3}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l24 lab=VSS}
T {swallow pull-down} 1560 145 0 0 0.2 0.2 {}
C {nfet.sym} 300 300 0 0 {name=NFN3 l=20n nfin=2}
C {devices/lab_pin.sym} 320 270 0 1 {name=l25 lab=toggle_s3}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=P}
C {devices/lab_pin.sym} 320 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 320 300 0 1 {name=l28 lab=VSS}
T {swallow pull-down} 260 345 0 0 0.2 0.2 {}
C {pfet.sym} 560 300 0 0 {name=NFP5 l=20n nfin=2}
C {devices/lab_pin.sym} 580 270 0 1 {name=l29 lab=toggle_y}
C {devices/lab_pin.sym} 540 300 0 0 {name=l30 lab=FIN}
C {devices/lab_pin.sym} 580 330 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 580 300 0 1 {name=l32 lab=VDD}
T {precharge} 520 345 0 0 0.2 0.2 {}
C {nfet.sym} 820 300 0 0 {name=NFN4 l=20n nfin=3}
C {devices/lab_pin.sym} 840 270 0 1 {name=l33 lab=toggle_y}
C {devices/lab_pin.sym} 800 300 0 0 {name=l34 lab=toggle_x}
C {devices/lab_pin.sym} 840 330 0 1 {name=l35 lab=toggle_s4}
C {devices/lab_pin.sym} 840 300 0 1 {name=l36 lab=VSS}
T {evaluate in 1/4 of a period at 8 GHz} 780 345 0 0 0.2 0.2 {}
C {nfet.sym} 1080 300 0 0 {name=NFN5 l=20n nfin=3}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l37 lab=toggle_s4}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l38 lab=FIN}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l40 lab=VSS}
T {clocked foot} 1040 345 0 0 0.2 0.2 {}
C {pfet.sym} 1340 300 0 0 {name=NFP10 l=40n nfin=1}
C {devices/lab_pin.sym} 1360 270 0 1 {name=l41 lab=toggle_y}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l42 lab=toggle}
C {devices/lab_pin.sym} 1360 330 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1360 300 0 1 {name=l44 lab=VDD}
T {weak keeper holds toggle_y high through a long FIN high phase at 125 C} 1300 345 0 0 0.2 0.2 {}
C {pfet.sym} 1600 300 0 0 {name=NFP6 l=20n nfin=3}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l45 lab=toggle}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l46 lab=toggle_y}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l48 lab=VDD}
T {state output, loaded by both flops} 1560 345 0 0 0.2 0.2 {}
C {nfet.sym} 300 500 0 0 {name=NFN6 l=20n nfin=3}
C {devices/lab_pin.sym} 320 470 0 1 {name=l49 lab=toggle_s5}
C {devices/lab_pin.sym} 280 500 0 0 {name=l50 lab=toggle_y}
C {devices/lab_pin.sym} 320 530 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 320 500 0 1 {name=l52 lab=VSS}
T {state output} 260 545 0 0 0.2 0.2 {}
C {nfet.sym} 560 500 0 0 {name=NFN7 l=20n nfin=3}
C {devices/lab_pin.sym} 580 470 0 1 {name=l53 lab=toggle}
C {devices/lab_pin.sym} 540 500 0 0 {name=l54 lab=FIN}
C {devices/lab_pin.sym} 580 530 0 1 {name=l55 lab=toggle_s5}
C {devices/lab_pin.sym} 580 500 0 1 {name=l56 lab=VSS}
T {clock next to the state node, so it shares no charge while FIN is low} 520 545 0 0 0.2 0.2 {}
C {pfet.sym} 820 500 0 0 {name=NFP7 l=20n nfin=2}
C {devices/lab_pin.sym} 840 470 0 1 {name=l57 lab=toggle_b}
C {devices/lab_pin.sym} 800 500 0 0 {name=l58 lab=toggle}
C {devices/lab_pin.sym} 840 530 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 840 500 0 1 {name=l60 lab=VDD}
T {keeper and buffer input} 780 545 0 0 0.2 0.2 {}
C {nfet.sym} 1080 500 0 0 {name=NFN8 l=20n nfin=2}
C {devices/lab_pin.sym} 1100 470 0 1 {name=l61 lab=toggle_b}
C {devices/lab_pin.sym} 1060 500 0 0 {name=l62 lab=toggle}
C {devices/lab_pin.sym} 1100 530 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1100 500 0 1 {name=l64 lab=VSS}
T {keeper and buffer input} 1040 545 0 0 0.2 0.2 {}
C {pfet.sym} 1340 500 0 0 {name=NFP8 l=40n nfin=1}
C {devices/lab_pin.sym} 1360 470 0 1 {name=l65 lab=toggle}
C {devices/lab_pin.sym} 1320 500 0 0 {name=l66 lab=toggle_b}
C {devices/lab_pin.sym} 1360 530 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1360 500 0 1 {name=l68 lab=VDD}
T {weak keeper holds the state while FIN stays low (bypassed cell)} 1300 545 0 0 0.2 0.2 {}
C {nfet.sym} 1600 500 0 0 {name=NFN9 l=40n nfin=1}
C {devices/lab_pin.sym} 1620 470 0 1 {name=l69 lab=toggle}
C {devices/lab_pin.sym} 1580 500 0 0 {name=l70 lab=toggle_b}
C {devices/lab_pin.sym} 1620 530 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1620 500 0 1 {name=l72 lab=VSS}
T {weak keeper} 1560 545 0 0 0.2 0.2 {}
C {pfet.sym} 300 700 0 0 {name=NFP9 l=20n nfin=4}
C {devices/lab_pin.sym} 320 670 0 1 {name=l73 lab=FOUT}
C {devices/lab_pin.sym} 280 700 0 0 {name=l74 lab=toggle_b}
C {devices/lab_pin.sym} 320 730 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 320 700 0 1 {name=l76 lab=VDD}
T {drives the next cell's clock} 260 745 0 0 0.2 0.2 {}
C {nfet.sym} 560 700 0 0 {name=NFN10 l=20n nfin=4}
C {devices/lab_pin.sym} 580 670 0 1 {name=l77 lab=FOUT}
C {devices/lab_pin.sym} 540 700 0 0 {name=l78 lab=toggle_b}
C {devices/lab_pin.sym} 580 730 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 580 700 0 1 {name=l80 lab=VSS}
T {drives the next cell's clock} 520 745 0 0 0.2 0.2 {}
C {pfet.sym} 820 700 0 0 {name=NMP1 l=20n nfin=2}
C {devices/lab_pin.sym} 840 670 0 1 {name=l81 lab=mod_x}
C {devices/lab_pin.sym} 800 700 0 0 {name=l82 lab=FIN}
C {devices/lab_pin.sym} 840 730 0 1 {name=l83 lab=mod_s1}
C {devices/lab_pin.sym} 840 700 0 1 {name=l84 lab=VDD}
T {clock next to mod_x against charge sharing} 780 745 0 0 0.2 0.2 {}
C {pfet.sym} 1080 700 0 0 {name=NMP2 l=20n nfin=2}
C {devices/lab_pin.sym} 1100 670 0 1 {name=l85 lab=mod_s1}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l86 lab=MODIN}
C {devices/lab_pin.sym} 1100 730 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1100 700 0 1 {name=l88 lab=VDD}
T {NAND pull-up} 1040 745 0 0 0.2 0.2 {}
C {pfet.sym} 1340 700 0 0 {name=NMP3 l=20n nfin=2}
C {devices/lab_pin.sym} 1360 670 0 1 {name=l89 lab=mod_s1}
C {devices/lab_pin.sym} 1320 700 0 0 {name=l90 lab=toggle}
C {devices/lab_pin.sym} 1360 730 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1360 700 0 1 {name=l92 lab=VDD}
T {NAND pull-up} 1300 745 0 0 0.2 0.2 {}
C {nfet.sym} 1600 700 0 0 {name=NMN1 l=20n nfin=2}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l93 lab=mod_x}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l94 lab=MODIN}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l95 lab=mod_s2}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l96 lab=VSS}
T {NAND pull-down} 1560 745 0 0 0.2 0.2 {}
C {nfet.sym} 300 900 0 0 {name=NMN2 l=20n nfin=2}
C {devices/lab_pin.sym} 320 870 0 1 {name=l97 lab=mod_s2}
C {devices/lab_pin.sym} 280 900 0 0 {name=l98 lab=toggle}
C {devices/lab_pin.sym} 320 930 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 320 900 0 1 {name=l100 lab=VSS}
T {NAND pull-down} 260 945 0 0 0.2 0.2 {}
C {pfet.sym} 560 900 0 0 {name=NMP4 l=20n nfin=2}
C {devices/lab_pin.sym} 580 870 0 1 {name=l101 lab=mod_y}
C {devices/lab_pin.sym} 540 900 0 0 {name=l102 lab=FIN}
C {devices/lab_pin.sym} 580 930 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 580 900 0 1 {name=l104 lab=VDD}
T {precharge} 520 945 0 0 0.2 0.2 {}
C {nfet.sym} 820 900 0 0 {name=NMN3 l=20n nfin=2}
C {devices/lab_pin.sym} 840 870 0 1 {name=l105 lab=mod_y}
C {devices/lab_pin.sym} 800 900 0 0 {name=l106 lab=mod_x}
C {devices/lab_pin.sym} 840 930 0 1 {name=l107 lab=mod_s3}
C {devices/lab_pin.sym} 840 900 0 1 {name=l108 lab=VSS}
T {evaluate} 780 945 0 0 0.2 0.2 {}
C {nfet.sym} 1080 900 0 0 {name=NMN4 l=20n nfin=2}
C {devices/lab_pin.sym} 1100 870 0 1 {name=l109 lab=mod_s3}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l110 lab=FIN}
C {devices/lab_pin.sym} 1100 930 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1100 900 0 1 {name=l112 lab=VSS}
T {clocked foot} 1040 945 0 0 0.2 0.2 {}
C {pfet.sym} 1340 900 0 0 {name=NMP9 l=40n nfin=1}
C {devices/lab_pin.sym} 1360 870 0 1 {name=l113 lab=mod_y}
C {devices/lab_pin.sym} 1320 900 0 0 {name=l114 lab=mod_b}
C {devices/lab_pin.sym} 1360 930 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1360 900 0 1 {name=l116 lab=VDD}
T {weak keeper holds mod_y high through a long FIN high phase} 1300 945 0 0 0.2 0.2 {}
C {pfet.sym} 1600 900 0 0 {name=NMP5 l=20n nfin=2}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l117 lab=mod_b}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l118 lab=mod_y}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l120 lab=VDD}
T {state output} 1560 945 0 0 0.2 0.2 {}
C {nfet.sym} 300 1100 0 0 {name=NMN5 l=20n nfin=2}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l121 lab=mod_s4}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l122 lab=mod_y}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l124 lab=VSS}
T {state output} 260 1145 0 0 0.2 0.2 {}
C {nfet.sym} 560 1100 0 0 {name=NMN6 l=20n nfin=2}
C {devices/lab_pin.sym} 580 1070 0 1 {name=l125 lab=mod_b}
C {devices/lab_pin.sym} 540 1100 0 0 {name=l126 lab=FIN}
C {devices/lab_pin.sym} 580 1130 0 1 {name=l127 lab=mod_s4}
C {devices/lab_pin.sym} 580 1100 0 1 {name=l128 lab=VSS}
T {clock next to mod_b against charge sharing} 520 1145 0 0 0.2 0.2 {}
C {pfet.sym} 820 1100 0 0 {name=NMP6 l=20n nfin=2}
C {devices/lab_pin.sym} 840 1070 0 1 {name=l129 lab=mod}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l130 lab=mod_b}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 840 1100 0 1 {name=l132 lab=VDD}
T {keeper inverter, feeds the swallow gate} 780 1145 0 0 0.2 0.2 {}
C {nfet.sym} 1080 1100 0 0 {name=NMN7 l=20n nfin=2}
C {devices/lab_pin.sym} 1100 1070 0 1 {name=l133 lab=mod}
C {devices/lab_pin.sym} 1060 1100 0 0 {name=l134 lab=mod_b}
C {devices/lab_pin.sym} 1100 1130 0 1 {name=l135 lab=VSS}
C {devices/lab_pin.sym} 1100 1100 0 1 {name=l136 lab=VSS}
T {keeper inverter} 1040 1145 0 0 0.2 0.2 {}
C {pfet.sym} 1340 1100 0 0 {name=NMP7 l=40n nfin=1}
C {devices/lab_pin.sym} 1360 1070 0 1 {name=l137 lab=mod_b}
C {devices/lab_pin.sym} 1320 1100 0 0 {name=l138 lab=mod}
C {devices/lab_pin.sym} 1360 1130 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 1360 1100 0 1 {name=l140 lab=VDD}
T {weak keeper holds mod_b while FIN stays low} 1300 1145 0 0 0.2 0.2 {}
C {nfet.sym} 1600 1100 0 0 {name=NMN8 l=40n nfin=1}
C {devices/lab_pin.sym} 1620 1070 0 1 {name=l141 lab=mod_b}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l142 lab=mod}
C {devices/lab_pin.sym} 1620 1130 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 1620 1100 0 1 {name=l144 lab=VSS}
T {weak keeper} 1560 1145 0 0 0.2 0.2 {}
C {pfet.sym} 300 1300 0 0 {name=NMP8 l=20n nfin=3}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l145 lab=MODOUT}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l146 lab=mod_b}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l148 lab=VDD}
T {drives the previous cell's MODIN and the chain logic} 260 1345 0 0 0.2 0.2 {}
C {nfet.sym} 560 1300 0 0 {name=NMN9 l=20n nfin=3}
C {devices/lab_pin.sym} 580 1270 0 1 {name=l149 lab=MODOUT}
C {devices/lab_pin.sym} 540 1300 0 0 {name=l150 lab=mod_b}
C {devices/lab_pin.sym} 580 1330 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 580 1300 0 1 {name=l152 lab=VSS}
T {drives the previous cell's MODIN} 520 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1500 0 0 {name=C1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1470 0 1 {name=l153 lab=toggle_x}
C {devices/lab_pin.sym} 300 1530 0 1 {name=l154 lab=VSS}
C {devices/capa.sym} 460 1500 0 0 {name=C2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 460 1470 0 1 {name=l155 lab=toggle_s1}
C {devices/lab_pin.sym} 460 1530 0 1 {name=l156 lab=VSS}
C {devices/capa.sym} 620 1500 0 0 {name=C3 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 620 1470 0 1 {name=l157 lab=toggle_s2}
C {devices/lab_pin.sym} 620 1530 0 1 {name=l158 lab=VSS}
C {devices/capa.sym} 780 1500 0 0 {name=C4 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 780 1470 0 1 {name=l159 lab=toggle}
C {devices/lab_pin.sym} 780 1530 0 1 {name=l160 lab=VSS}
C {devices/capa.sym} 940 1500 0 0 {name=C5 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 940 1470 0 1 {name=l161 lab=mod}
C {devices/lab_pin.sym} 940 1530 0 1 {name=l162 lab=VSS}
C {devices/capa.sym} 1100 1500 0 0 {name=C6 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 1470 0 1 {name=l163 lab=toggle_s3}
C {devices/lab_pin.sym} 1100 1530 0 1 {name=l164 lab=VSS}
C {devices/capa.sym} 1260 1500 0 0 {name=C7 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 1470 0 1 {name=l165 lab=toggle_y}
C {devices/lab_pin.sym} 1260 1530 0 1 {name=l166 lab=VSS}
C {devices/capa.sym} 1420 1500 0 0 {name=C8 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1420 1470 0 1 {name=l167 lab=toggle_s4}
C {devices/lab_pin.sym} 1420 1530 0 1 {name=l168 lab=VSS}
C {devices/capa.sym} 1580 1500 0 0 {name=C9 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1580 1470 0 1 {name=l169 lab=toggle_s5}
C {devices/lab_pin.sym} 1580 1530 0 1 {name=l170 lab=VSS}
C {devices/capa.sym} 300 1650 0 0 {name=C10 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 1620 0 1 {name=l171 lab=toggle_b}
C {devices/lab_pin.sym} 300 1680 0 1 {name=l172 lab=VSS}
C {devices/capa.sym} 460 1650 0 0 {name=C11 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 460 1620 0 1 {name=l173 lab=mod_x}
C {devices/lab_pin.sym} 460 1680 0 1 {name=l174 lab=VSS}
C {devices/capa.sym} 620 1650 0 0 {name=C12 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 620 1620 0 1 {name=l175 lab=mod_s1}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l176 lab=VSS}
C {devices/capa.sym} 780 1650 0 0 {name=C13 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 780 1620 0 1 {name=l177 lab=mod_s2}
C {devices/lab_pin.sym} 780 1680 0 1 {name=l178 lab=VSS}
C {devices/capa.sym} 940 1650 0 0 {name=C14 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 940 1620 0 1 {name=l179 lab=mod_y}
C {devices/lab_pin.sym} 940 1680 0 1 {name=l180 lab=VSS}
C {devices/capa.sym} 1100 1650 0 0 {name=C15 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1100 1620 0 1 {name=l181 lab=mod_s3}
C {devices/lab_pin.sym} 1100 1680 0 1 {name=l182 lab=VSS}
C {devices/capa.sym} 1260 1650 0 0 {name=C16 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 1620 0 1 {name=l183 lab=mod_b}
C {devices/lab_pin.sym} 1260 1680 0 1 {name=l184 lab=VSS}
C {devices/capa.sym} 1420 1650 0 0 {name=C17 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1420 1620 0 1 {name=l185 lab=mod_s4}
C {devices/lab_pin.sym} 1420 1680 0 1 {name=l186 lab=VSS}
C {devices/ipin.sym} 0 100 0 0 {name=p1 lab=FIN}
C {devices/ipin.sym} 0 130 0 0 {name=p2 lab=P}
C {devices/ipin.sym} 0 160 0 0 {name=p3 lab=MODIN}
C {devices/opin.sym} 0 190 0 0 {name=p4 lab=FOUT}
C {devices/opin.sym} 0 220 0 0 {name=p5 lab=MODOUT}
C {devices/iopin.sym} 0 250 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} 0 280 0 0 {name=p7 lab=VSS}
T {TSPC 2/3 cell. The state flop toggles on each rising FIN, so FOUT is FIN/2. MODOUT rises for one FIN period when MODIN is high at a falling FOUT; with P high the state then holds low one FIN period more (FIN/3). Both flops load on rising FIN. Every local net carries cwire to VSS.} 300 1380 0 0 0.3 0.3 {}
