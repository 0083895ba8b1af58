v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_IN lab=IN}
C {devices/opin.sym} -400 -580 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -400 -560 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -540 0 0 {name=p_VSS lab=VSS}
T {TAPERED INVERTERS} -400 -520 0 0 0.4 0.4 {}
C {pfet.sym} 0 -400 0 0 {name=Nfirst_rise l=20n nfin=6}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=MIDDLE}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {6 fins: light load on the d2s} -60 -355 0 0 0.25 0.25 {}
C {nfet.sym} 0 -200 0 0 {name=Nfirst_fall l=20n nfin=6}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=MIDDLE}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=IN}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {devices/capa.sym} 300 -300 0 0 {name=Cwire1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l9 lab=MIDDLE}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l10 lab=VSS}
C {pfet.sym} 600 -400 0 0 {name=Nlast_rise l=20n nfin=24}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l11 lab=OUT}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l12 lab=MIDDLE}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l14 lab=VDD}
T {24 fins, taper 4: 15 fF edges near 10 ps} 540 -355 0 0 0.25 0.25 {}
C {nfet.sym} 600 -200 0 0 {name=Nlast_fall l=20n nfin=24}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l15 lab=OUT}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l16 lab=MIDDLE}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l18 lab=VSS}
