v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=MOD}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=OUT}
C {devices/opin.sym} -400 -560 0 0 {name=p3 lab=START}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=VSS}
T {START is high while a 2/3 cell rests in the state that starts a count: MOD high, OUT low} 0 -700 0 0 0.3 0.3 {}
T {OUT INVERTED} -400 -80 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=Nout_b_rise l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=out_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=OUT}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {1 fin: light load on the cell's output, a clock} 40 40 0 0 0.15 0.15 {}
C {nfet.sym} 420 0 0 0 {name=Nout_b_fall l=20n nfin=1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=out_b}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=OUT}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {1 fin: light load on the cell's output, a clock} 460 40 0 0 0.15 0.15 {}
T {NAND} -400 120 0 0 0.4 0.4 {}
C {pfet.sym} 0 200 0 0 {name=Nrise_mod l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=start_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=MOD}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VDD}
T {2 fins: parallel pull-up} 40 240 0 0 0.15 0.15 {}
C {pfet.sym} 420 200 0 0 {name=Nrise_out l=20n nfin=2}
C {devices/lab_pin.sym} 440 170 0 1 {name=l13 lab=start_b}
C {devices/lab_pin.sym} 400 200 0 0 {name=l14 lab=out_b}
C {devices/lab_pin.sym} 440 230 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 440 200 0 1 {name=l16 lab=VDD}
T {2 fins: parallel pull-up} 460 240 0 0 0.15 0.15 {}
C {nfet.sym} 840 200 0 0 {name=Nfall_mod l=20n nfin=2}
C {devices/lab_pin.sym} 860 170 0 1 {name=l17 lab=start_b}
C {devices/lab_pin.sym} 820 200 0 0 {name=l18 lab=MOD}
C {devices/lab_pin.sym} 860 230 0 1 {name=l19 lab=stack}
C {devices/lab_pin.sym} 860 200 0 1 {name=l20 lab=VSS}
T {2 fins: two-high stack at logic rate} 880 240 0 0 0.15 0.15 {}
C {nfet.sym} 1260 200 0 0 {name=Nfall_out l=20n nfin=2}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l21 lab=stack}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l22 lab=out_b}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l24 lab=VSS}
T {2 fins: two-high stack at logic rate} 1300 240 0 0 0.15 0.15 {}
T {OUTPUT} -400 320 0 0 0.4 0.4 {}
C {pfet.sym} 0 400 0 0 {name=Nstart_rise l=20n nfin=1}
C {devices/lab_pin.sym} 20 370 0 1 {name=l25 lab=START}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=start_b}
C {devices/lab_pin.sym} 20 430 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l28 lab=VDD}
T {1 fin: one or two gates, logic rate} 40 440 0 0 0.15 0.15 {}
C {nfet.sym} 420 400 0 0 {name=Nstart_fall l=20n nfin=1}
C {devices/lab_pin.sym} 440 370 0 1 {name=l29 lab=START}
C {devices/lab_pin.sym} 400 400 0 0 {name=l30 lab=start_b}
C {devices/lab_pin.sym} 440 430 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 440 400 0 1 {name=l32 lab=VSS}
T {1 fin: one or two gates, logic rate} 460 440 0 0 0.15 0.15 {}
T {WIRE LOAD} -400 520 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 600 0 0 {name=Cwire_out_b value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l33 lab=out_b}
C {devices/lab_pin.sym} 0 630 0 1 {name=l34 lab=VSS}
C {devices/capa.sym} 200 600 0 0 {name=Cwire_start_b value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l35 lab=start_b}
C {devices/lab_pin.sym} 200 630 0 1 {name=l36 lab=VSS}
C {devices/capa.sym} 400 600 0 0 {name=Cwire_stack value=\{cwire\} m=1}
C {devices/lab_pin.sym} 400 570 0 1 {name=l37 lab=stack}
C {devices/lab_pin.sym} 400 630 0 1 {name=l38 lab=VSS}
