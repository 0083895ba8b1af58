v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=CK}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=Q}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=VSS}
T {Static master-slave flip-flop on the rising edge of CK, for the P and EXT register} 0 -700 0 0 0.3 0.3 {}
T {CLOCKS} -400 -80 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=Nclock_b_rise l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=clock_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2 fins: turns the 2-fin master pass gate off fast, for hold} 40 40 0 0 0.15 0.15 {}
C {nfet.sym} 420 0 0 0 {name=Nclock_b_fall l=20n nfin=2}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=clock_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=CK}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {2 fins: turns the 2-fin master pass gate off fast, for hold} 460 40 0 0 0.15 0.15 {}
C {pfet.sym} 840 0 0 0 {name=Nclock_rise l=20n nfin=1}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=clock}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=clock_b}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {1 fin: the slave pass gate and two keeper gates} 880 40 0 0 0.15 0.15 {}
C {nfet.sym} 1260 0 0 0 {name=Nclock_fall l=20n nfin=1}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=clock}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=clock_b}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {1 fin: the slave pass gate and two keeper gates} 1300 40 0 0 0.15 0.15 {}
T {MASTER, TRANSPARENT WHILE CK IS LOW} -400 120 0 0 0.4 0.4 {}
C {pfet.sym} 0 200 0 0 {name=Nmaster_pass_p l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=master}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=CK}
C {devices/lab_pin.sym} 20 230 0 1 {name=l19 lab=D}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=VDD}
T {2 fins: a rising D settles the master 40 ps before DIVCLK at ss} 40 240 0 0 0.15 0.15 {}
C {nfet.sym} 420 200 0 0 {name=Nmaster_pass_n l=20n nfin=2}
C {devices/lab_pin.sym} 440 170 0 1 {name=l21 lab=master}
C {devices/lab_pin.sym} 400 200 0 0 {name=l22 lab=clock_b}
C {devices/lab_pin.sym} 440 230 0 1 {name=l23 lab=D}
C {devices/lab_pin.sym} 440 200 0 1 {name=l24 lab=VSS}
T {2 fins: a rising D settles the master 40 ps before DIVCLK at ss} 460 240 0 0 0.15 0.15 {}
C {pfet.sym} 840 200 0 0 {name=Nmaster_b_rise l=20n nfin=2}
C {devices/lab_pin.sym} 860 170 0 1 {name=l25 lab=master_b}
C {devices/lab_pin.sym} 820 200 0 0 {name=l26 lab=master}
C {devices/lab_pin.sym} 860 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 860 200 0 1 {name=l28 lab=VDD}
T {2 fins: setup at ss, with the 2-fin pass gate} 880 240 0 0 0.15 0.15 {}
C {nfet.sym} 1260 200 0 0 {name=Nmaster_b_fall l=20n nfin=2}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l29 lab=master_b}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l30 lab=master}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l32 lab=VSS}
T {2 fins: setup at ss, with the 2-fin pass gate} 1300 240 0 0 0.15 0.15 {}
C {pfet.sym} 1680 200 0 0 {name=Nmaster_keep_rise l=20n nfin=1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l33 lab=master_p}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l34 lab=master_b}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l36 lab=VDD}
T {1 fin: keeper} 1720 240 0 0 0.15 0.15 {}
C {pfet.sym} 2100 200 0 0 {name=Nmaster_keep_rise_gate l=20n nfin=1}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l37 lab=master}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l38 lab=clock_b}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l39 lab=master_p}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l40 lab=VDD}
T {1 fin: keeper, on while CK is high} 2140 240 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=Nmaster_keep_fall_gate l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l41 lab=master}
C {devices/lab_pin.sym} -20 400 0 0 {name=l42 lab=clock}
C {devices/lab_pin.sym} 20 430 0 1 {name=l43 lab=master_n}
C {devices/lab_pin.sym} 20 400 0 1 {name=l44 lab=VSS}
T {1 fin: keeper, on while CK is high} 40 440 0 0 0.15 0.15 {}
C {nfet.sym} 420 400 0 0 {name=Nmaster_keep_fall l=20n nfin=1}
C {devices/lab_pin.sym} 440 370 0 1 {name=l45 lab=master_n}
C {devices/lab_pin.sym} 400 400 0 0 {name=l46 lab=master_b}
C {devices/lab_pin.sym} 440 430 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 440 400 0 1 {name=l48 lab=VSS}
T {1 fin: keeper} 460 440 0 0 0.15 0.15 {}
T {SLAVE, TRANSPARENT WHILE CK IS HIGH} -400 520 0 0 0.4 0.4 {}
C {pfet.sym} 0 600 0 0 {name=Nslave_pass_p l=20n nfin=1}
C {devices/lab_pin.sym} 20 570 0 1 {name=l49 lab=slave}
C {devices/lab_pin.sym} -20 600 0 0 {name=l50 lab=clock_b}
C {devices/lab_pin.sym} 20 630 0 1 {name=l51 lab=master_b}
C {devices/lab_pin.sym} 20 600 0 1 {name=l52 lab=VDD}
T {1 fin: drives one inverter} 40 640 0 0 0.15 0.15 {}
C {nfet.sym} 420 600 0 0 {name=Nslave_pass_n l=20n nfin=1}
C {devices/lab_pin.sym} 440 570 0 1 {name=l53 lab=slave}
C {devices/lab_pin.sym} 400 600 0 0 {name=l54 lab=clock}
C {devices/lab_pin.sym} 440 630 0 1 {name=l55 lab=master_b}
C {devices/lab_pin.sym} 440 600 0 1 {name=l56 lab=VSS}
T {1 fin: drives one inverter} 460 640 0 0 0.15 0.15 {}
C {pfet.sym} 840 600 0 0 {name=Nq_rise l=20n nfin=2}
C {devices/lab_pin.sym} 860 570 0 1 {name=l57 lab=Q}
C {devices/lab_pin.sym} 820 600 0 0 {name=l58 lab=slave}
C {devices/lab_pin.sym} 860 630 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 860 600 0 1 {name=l60 lab=VDD}
T {2 fins: Q drives cell P inputs and gates} 880 640 0 0 0.15 0.15 {}
C {nfet.sym} 1260 600 0 0 {name=Nq_fall l=20n nfin=2}
C {devices/lab_pin.sym} 1280 570 0 1 {name=l61 lab=Q}
C {devices/lab_pin.sym} 1240 600 0 0 {name=l62 lab=slave}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l64 lab=VSS}
T {2 fins: Q drives cell P inputs and gates} 1300 640 0 0 0.15 0.15 {}
C {pfet.sym} 1680 600 0 0 {name=Nslave_keep_rise l=20n nfin=1}
C {devices/lab_pin.sym} 1700 570 0 1 {name=l65 lab=slave_p}
C {devices/lab_pin.sym} 1660 600 0 0 {name=l66 lab=Q}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1700 600 0 1 {name=l68 lab=VDD}
T {1 fin: keeper} 1720 640 0 0 0.15 0.15 {}
C {pfet.sym} 2100 600 0 0 {name=Nslave_keep_rise_gate l=20n nfin=1}
C {devices/lab_pin.sym} 2120 570 0 1 {name=l69 lab=slave}
C {devices/lab_pin.sym} 2080 600 0 0 {name=l70 lab=clock}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l71 lab=slave_p}
C {devices/lab_pin.sym} 2120 600 0 1 {name=l72 lab=VDD}
T {1 fin: keeper, on while CK is low} 2140 640 0 0 0.15 0.15 {}
C {nfet.sym} 0 800 0 0 {name=Nslave_keep_fall_gate l=20n nfin=1}
C {devices/lab_pin.sym} 20 770 0 1 {name=l73 lab=slave}
C {devices/lab_pin.sym} -20 800 0 0 {name=l74 lab=clock_b}
C {devices/lab_pin.sym} 20 830 0 1 {name=l75 lab=slave_n}
C {devices/lab_pin.sym} 20 800 0 1 {name=l76 lab=VSS}
T {1 fin: keeper, on while CK is low} 40 840 0 0 0.15 0.15 {}
C {nfet.sym} 420 800 0 0 {name=Nslave_keep_fall l=20n nfin=1}
C {devices/lab_pin.sym} 440 770 0 1 {name=l77 lab=slave_n}
C {devices/lab_pin.sym} 400 800 0 0 {name=l78 lab=Q}
C {devices/lab_pin.sym} 440 830 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 440 800 0 1 {name=l80 lab=VSS}
T {1 fin: keeper} 460 840 0 0 0.15 0.15 {}
T {WIRE LOAD} -400 920 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 1000 0 0 {name=Cwire_clock_b value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 970 0 1 {name=l81 lab=clock_b}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l82 lab=VSS}
C {devices/capa.sym} 200 1000 0 0 {name=Cwire_clock value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 970 0 1 {name=l83 lab=clock}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l84 lab=VSS}
C {devices/capa.sym} 400 1000 0 0 {name=Cwire_master value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 970 0 1 {name=l85 lab=master}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l86 lab=VSS}
C {devices/capa.sym} 600 1000 0 0 {name=Cwire_master_b value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 970 0 1 {name=l87 lab=master_b}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l88 lab=VSS}
C {devices/capa.sym} 800 1000 0 0 {name=Cwire_master_p value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 970 0 1 {name=l89 lab=master_p}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l90 lab=VSS}
C {devices/capa.sym} 1000 1000 0 0 {name=Cwire_master_n value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 970 0 1 {name=l91 lab=master_n}
C {devices/lab_pin.sym} 1000 1030 0 1 {name=l92 lab=VSS}
C {devices/capa.sym} 1200 1000 0 0 {name=Cwire_slave value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 970 0 1 {name=l93 lab=slave}
C {devices/lab_pin.sym} 1200 1030 0 1 {name=l94 lab=VSS}
C {devices/capa.sym} 1400 1000 0 0 {name=Cwire_slave_p value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1400 970 0 1 {name=l95 lab=slave_p}
C {devices/lab_pin.sym} 1400 1030 0 1 {name=l96 lab=VSS}
C {devices/capa.sym} 0 1150 0 0 {name=Cwire_slave_n value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 1120 0 1 {name=l97 lab=slave_n}
C {devices/lab_pin.sym} 0 1180 0 1 {name=l98 lab=VSS}
