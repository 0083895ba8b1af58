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
T {Inverter of the register clock, two in series from mod1} 0 -700 0 0 0.3 0.3 {}
T {INVERTER} -400 -80 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=Nrise l=20n nfin=4}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=Y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {4 fins: six register clocks lead DIVCLK by a hold margin at ff} 40 40 0 0 0.15 0.15 {}
C {nfet.sym} 420 0 0 0 {name=Nfall l=20n nfin=4}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=Y}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VSS}
T {4 fins: six register clocks lead DIVCLK by a hold margin at ff} 460 40 0 0 0.15 0.15 {}
T {WIRE LOAD} -400 120 0 0 0.4 0.4 {}
