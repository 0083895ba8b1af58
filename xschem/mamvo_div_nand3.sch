v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=C}
C {devices/opin.sym} -400 -540 0 0 {name=p4 lab=Y}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=VSS}
T {Three-input NAND} 0 -700 0 0 0.3 0.3 {}
T {NAND} -400 -80 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=Nrise_a l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {2 fins: parallel pull-up} 40 40 0 0 0.15 0.15 {}
C {pfet.sym} 420 0 0 0 {name=Nrise_b l=20n nfin=2}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=B}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {2 fins: parallel pull-up} 460 40 0 0 0.15 0.15 {}
C {pfet.sym} 840 0 0 0 {name=Nrise_c l=20n nfin=2}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=C}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {2 fins: parallel pull-up} 880 40 0 0 0.15 0.15 {}
C {nfet.sym} 1260 0 0 0 {name=Nfall_a l=20n nfin=3}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=A}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=stack_a}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=VSS}
T {3 fins: three-high stack} 1300 40 0 0 0.15 0.15 {}
C {nfet.sym} 1680 0 0 0 {name=Nfall_b l=20n nfin=3}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 lab=stack_a}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 lab=B}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 lab=stack_b}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 lab=VSS}
T {3 fins: three-high stack} 1720 40 0 0 0.15 0.15 {}
C {nfet.sym} 2100 0 0 0 {name=Nfall_c l=20n nfin=3}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 lab=stack_b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 lab=C}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 lab=VSS}
T {3 fins: three-high stack} 2140 40 0 0 0.15 0.15 {}
T {WIRE LOAD} -400 120 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 200 0 0 {name=Cwire_stack_a value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 170 0 1 {name=l25 lab=stack_a}
C {devices/lab_pin.sym} 0 230 0 1 {name=l26 lab=VSS}
C {devices/capa.sym} 200 200 0 0 {name=Cwire_stack_b value=\{cwire\} m=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l27 lab=stack_b}
C {devices/lab_pin.sym} 200 230 0 1 {name=l28 lab=VSS}
