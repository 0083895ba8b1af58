v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=EN}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=GCLK}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=VSS}
T {Clock gate: EN is latched while CLK is low, so the gate never cuts a pulse; GCLK is CLK AND the latched EN} 0 -700 0 0 0.3 0.3 {}
T {LATCH} -400 -80 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=Nclock_b_rise l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=clock_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {1 fin: drives the pass gate and keeper only} 40 40 0 0 0.15 0.15 {}
C {nfet.sym} 420 0 0 0 {name=Nclock_b_fall l=20n nfin=1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=clock_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {1 fin: drives the pass gate and keeper only} 460 40 0 0 0.15 0.15 {}
C {pfet.sym} 840 0 0 0 {name=Npass_p l=20n nfin=2}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=store}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=EN}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {2 fins: overrides the 1-fin keeper} 880 40 0 0 0.15 0.15 {}
C {nfet.sym} 1260 0 0 0 {name=Npass_n l=20n nfin=2}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=store}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=clock_b}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=EN}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {2 fins: overrides the 1-fin keeper} 1300 40 0 0 0.15 0.15 {}
C {pfet.sym} 1680 0 0 0 {name=Nstore_b_rise l=20n nfin=2}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=store_b}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=store}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VDD}
T {2 fins: drives the keeper and output stage} 1720 40 0 0 0.15 0.15 {}
C {nfet.sym} 2100 0 0 0 {name=Nstore_b_fall l=20n nfin=2}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=store_b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=store}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {2 fins: drives the keeper and output stage} 2140 40 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=Nkeep_rise l=20n nfin=1}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=keep_p}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=store_b}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VDD}
T {1 fin: weak keeper, off while transparent} 40 240 0 0 0.15 0.15 {}
C {pfet.sym} 420 200 0 0 {name=Nkeep_rise_gate l=20n nfin=1}
C {devices/lab_pin.sym} 440 170 0 1 {name=l29 lab=store}
C {devices/lab_pin.sym} 400 200 0 0 {name=l30 lab=clock_b}
C {devices/lab_pin.sym} 440 230 0 1 {name=l31 lab=keep_p}
C {devices/lab_pin.sym} 440 200 0 1 {name=l32 lab=VDD}
T {1 fin: weak keeper, off while transparent} 460 240 0 0 0.15 0.15 {}
C {nfet.sym} 840 200 0 0 {name=Nkeep_fall_gate l=20n nfin=1}
C {devices/lab_pin.sym} 860 170 0 1 {name=l33 lab=store}
C {devices/lab_pin.sym} 820 200 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 860 230 0 1 {name=l35 lab=keep_n}
C {devices/lab_pin.sym} 860 200 0 1 {name=l36 lab=VSS}
T {1 fin: weak keeper, off while transparent} 880 240 0 0 0.15 0.15 {}
C {nfet.sym} 1260 200 0 0 {name=Nkeep_fall l=20n nfin=1}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l37 lab=keep_n}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l38 lab=store_b}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l40 lab=VSS}
T {1 fin: weak keeper, off while transparent} 1300 240 0 0 0.15 0.15 {}
C {pfet.sym} 1680 200 0 0 {name=Nenable_rise l=20n nfin=2}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l41 lab=enable}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l42 lab=store_b}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l44 lab=VDD}
T {2 fins: drives the NAND below} 1720 240 0 0 0.15 0.15 {}
C {nfet.sym} 2100 200 0 0 {name=Nenable_fall l=20n nfin=2}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l45 lab=enable}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l46 lab=store_b}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l48 lab=VSS}
T {2 fins: drives the NAND below} 2140 240 0 0 0.15 0.15 {}
T {GATE} -400 320 0 0 0.4 0.4 {}
C {pfet.sym} 0 400 0 0 {name=Nrise_clock l=20n nfin=2}
C {devices/lab_pin.sym} 20 370 0 1 {name=l49 lab=gclk_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=CLK}
C {devices/lab_pin.sym} 20 430 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l52 lab=VDD}
T {2 fins: parallel pull-up} 40 440 0 0 0.15 0.15 {}
C {pfet.sym} 420 400 0 0 {name=Nrise_enable l=20n nfin=2}
C {devices/lab_pin.sym} 440 370 0 1 {name=l53 lab=gclk_b}
C {devices/lab_pin.sym} 400 400 0 0 {name=l54 lab=enable}
C {devices/lab_pin.sym} 440 430 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 440 400 0 1 {name=l56 lab=VDD}
T {2 fins: parallel pull-up} 460 440 0 0 0.15 0.15 {}
C {nfet.sym} 840 400 0 0 {name=Nfall_clock l=20n nfin=2}
C {devices/lab_pin.sym} 860 370 0 1 {name=l57 lab=gclk_b}
C {devices/lab_pin.sym} 820 400 0 0 {name=l58 lab=CLK}
C {devices/lab_pin.sym} 860 430 0 1 {name=l59 lab=stack}
C {devices/lab_pin.sym} 860 400 0 1 {name=l60 lab=VSS}
T {2 fins: two-high stack} 880 440 0 0 0.15 0.15 {}
C {nfet.sym} 1260 400 0 0 {name=Nfall_enable l=20n nfin=2}
C {devices/lab_pin.sym} 1280 370 0 1 {name=l61 lab=stack}
C {devices/lab_pin.sym} 1240 400 0 0 {name=l62 lab=enable}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l64 lab=VSS}
T {2 fins: two-high stack} 1300 440 0 0 0.15 0.15 {}
C {pfet.sym} 1680 400 0 0 {name=Ngclk_rise l=20n nfin=3}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l65 lab=GCLK}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l66 lab=gclk_b}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l68 lab=VDD}
T {3 fins: drives a 2/3 cell's clock input} 1720 440 0 0 0.15 0.15 {}
C {nfet.sym} 2100 400 0 0 {name=Ngclk_fall l=20n nfin=3}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l69 lab=GCLK}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l70 lab=gclk_b}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l72 lab=VSS}
T {3 fins: drives a 2/3 cell's clock input} 2140 440 0 0 0.15 0.15 {}
T {WIRE LOAD} -400 520 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 600 0 0 {name=Cwire_clock_b value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l73 lab=clock_b}
C {devices/lab_pin.sym} 0 630 0 1 {name=l74 lab=VSS}
C {devices/capa.sym} 200 600 0 0 {name=Cwire_store value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l75 lab=store}
C {devices/lab_pin.sym} 200 630 0 1 {name=l76 lab=VSS}
C {devices/capa.sym} 400 600 0 0 {name=Cwire_store_b value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 570 0 1 {name=l77 lab=store_b}
C {devices/lab_pin.sym} 400 630 0 1 {name=l78 lab=VSS}
C {devices/capa.sym} 600 600 0 0 {name=Cwire_keep_p value=\{cwire\} m=1}
C {devices/lab_pin.sym} 600 570 0 1 {name=l79 lab=keep_p}
C {devices/lab_pin.sym} 600 630 0 1 {name=l80 lab=VSS}
C {devices/capa.sym} 800 600 0 0 {name=Cwire_keep_n value=\{cwire\} m=1}
C {devices/lab_pin.sym} 800 570 0 1 {name=l81 lab=keep_n}
C {devices/lab_pin.sym} 800 630 0 1 {name=l82 lab=VSS}
C {devices/capa.sym} 1000 600 0 0 {name=Cwire_enable value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l83 lab=enable}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l84 lab=VSS}
C {devices/capa.sym} 1200 600 0 0 {name=Cwire_gclk_b value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1200 570 0 1 {name=l85 lab=gclk_b}
C {devices/lab_pin.sym} 1200 630 0 1 {name=l86 lab=VSS}
C {devices/capa.sym} 1400 600 0 0 {name=Cwire_stack value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1400 570 0 1 {name=l87 lab=stack}
C {devices/lab_pin.sym} 1400 630 0 1 {name=l88 lab=VSS}
