v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=A}
C {devices/opin.sym} -400 -580 0 0 {name=p2 lab=Y}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=VSS}
T {DIVCLK buffer into 15 fF of logic input and wire; it also sets the register's clock ahead of DIVCLK} 0 -700 0 0 0.3 0.3 {}
T {FIRST STAGE} -400 -80 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=Nfirst_rise l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=middle}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {4 fins: light load on mod1, cell 0's MODIN} 40 40 0 0 0.15 0.15 {}
C {nfet.sym} 420 0 0 0 {name=Nfirst_fall l=20n nfin=4}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=middle}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {4 fins: light load on mod1, cell 0's MODIN} 460 40 0 0 0.15 0.15 {}
T {LAST STAGE} -400 120 0 0 0.4 0.4 {}
C {pfet.sym} 0 200 0 0 {name=Nlast_rise l=20n nfin=12}
C {devices/lab_pin.sym} 20 170 0 1 {name=l9 lab=Y}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=middle}
C {devices/lab_pin.sym} 20 230 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l12 lab=VDD}
T {12 fins: DIVCLK into 15 fF trails the register clock by a hold margin at ff and a setup margin at ss} 40 240 0 0 0.15 0.15 {}
C {nfet.sym} 420 200 0 0 {name=Nlast_fall l=20n nfin=12}
C {devices/lab_pin.sym} 440 170 0 1 {name=l13 lab=Y}
C {devices/lab_pin.sym} 400 200 0 0 {name=l14 lab=middle}
C {devices/lab_pin.sym} 440 230 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 440 200 0 1 {name=l16 lab=VSS}
T {12 fins: DIVCLK into 15 fF trails the register clock by a hold margin at ff and a setup margin at ss} 460 240 0 0 0.15 0.15 {}
T {WIRE LOAD} -400 320 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 400 0 0 {name=Cwire_middle value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 370 0 1 {name=l17 lab=middle}
C {devices/lab_pin.sym} 0 430 0 1 {name=l18 lab=VSS}
