v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -600 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -400 -580 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} -400 -560 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -400 -540 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -400 -520 0 0 {name=p_VSS lab=VSS}
T {INPUT INVERTERS} -400 -520 0 0 0.4 0.4 {}
C {pfet.sym} 0 -400 0 0 {name=Ninput_rise_p l=20n nfin=8}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 lab=INVP}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 lab=VDD}
T {8 fins: matched load on every ring phase, 0.4 ps sigma} -60 -355 0 0 0.25 0.25 {}
C {nfet.sym} 0 -200 0 0 {name=Ninput_fall_p l=20n nfin=8}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=INVP}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=VSS}
C {devices/capa.sym} 300 -300 0 0 {name=Cwire1 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 300 -330 0 1 {name=l9 lab=INVP}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l10 lab=VSS}
C {pfet.sym} 600 -400 0 0 {name=Ninput_rise_n l=20n nfin=8}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l11 lab=INVN}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l12 lab=INN}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l14 lab=VDD}
T {8 fins: matched load on every ring phase, 0.4 ps sigma} 540 -355 0 0 0.25 0.25 {}
C {nfet.sym} 600 -200 0 0 {name=Ninput_fall_n l=20n nfin=8}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l15 lab=INVN}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l16 lab=INN}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l18 lab=VSS}
C {devices/capa.sym} 900 -300 0 0 {name=Cwire2 value=\{cwire\} m=1}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l19 lab=INVN}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l20 lab=VSS}
T {COUPLING} -400 -80 0 0 0.4 0.4 {}
C {pfet.sym} 0 0 0 0 {name=Nkeep_rise_p l=20n nfin=2}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 lab=INVP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 lab=INVN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 lab=VDD}
T {2 fins: pulls the two inverted inputs together, so the edge is their mean} -60 45 0 0 0.25 0.25 {}
C {nfet.sym} 0 200 0 0 {name=Nkeep_fall_p l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l25 lab=INVP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=INVN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l28 lab=VSS}
C {pfet.sym} 600 0 0 0 {name=Nkeep_rise_n l=20n nfin=2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l29 lab=INVN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=INVP}
C {devices/lab_pin.sym} 620 30 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 620 0 0 1 {name=l32 lab=VDD}
T {2 fins: pulls the two inverted inputs together, so the edge is their mean} 540 45 0 0 0.25 0.25 {}
C {nfet.sym} 600 200 0 0 {name=Nkeep_fall_n l=20n nfin=2}
C {devices/lab_pin.sym} 620 170 0 1 {name=l33 lab=INVN}
C {devices/lab_pin.sym} 580 200 0 0 {name=l34 lab=INVP}
C {devices/lab_pin.sym} 620 230 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l36 lab=VSS}
T {OUTPUT} -400 320 0 0 0.4 0.4 {}
C {pfet.sym} 0 400 0 0 {name=Nout_rise l=20n nfin=8}
C {devices/lab_pin.sym} 20 370 0 1 {name=l37 lab=OUT}
C {devices/lab_pin.sym} -20 400 0 0 {name=l38 lab=INVP}
C {devices/lab_pin.sym} 20 430 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 20 400 0 1 {name=l40 lab=VDD}
T {8 fins: drives the output buffer or divider input} -60 445 0 0 0.25 0.25 {}
C {nfet.sym} 0 600 0 0 {name=Nout_fall l=20n nfin=8}
C {devices/lab_pin.sym} 20 570 0 1 {name=l41 lab=OUT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l42 lab=INVP}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 20 600 0 1 {name=l44 lab=VSS}
