v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -1200 0 0 {name=p1 lab=EN}
C {devices/opin.sym} -400 -1180 0 0 {name=p2 lab=IBIAS}
C {devices/iopin.sym} -400 -1160 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -400 -1140 0 0 {name=p4 lab=VSS}
T {Reference current 0.55*VDD/Rb, 8 uA at 0.7 V, sourced out of IBIAS into the pump's diode} 0 -1460 0 0 0.3 0.3 {}
C {nfet.sym} 0 0 0 0 {name=NENIN l=20n nfin=1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {enable complement, 1 fin} 90 -20 0 0 0.15 0.15 {}
C {pfet.sym} 420 0 0 0 {name=NENIP l=20n nfin=1}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=EN}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=VDD}
T {enable complement, 1 fin} 510 -20 0 0 0.15 0.15 {}
C {pfet.sym} 840 0 0 0 {name=NDVS l=20n nfin=2}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=div_t}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=VDD}
T {divider switch, 2 fins, drop under 1 mV} 930 -20 0 0 0.15 0.15 {}
C {devices/res.sym} 1260 0 0 0 {name=RDVT value=\{180k*rscale\} m=1}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l13 lab=div_t}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l14 lab=vref}
T {divider top, 1.75 uA} 1290 -20 0 0 0.15 0.15 {}
C {devices/res.sym} 1680 0 0 0 {name=RDVB value=\{220k*rscale\} m=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l15 lab=vref}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l16 lab=div_b}
T {divider bottom, ratio 0.55 holds over rscale} 1710 -20 0 0 0.15 0.15 {}
C {nfet.sym} 2100 0 0 0 {name=NDVN l=20n nfin=2}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l17 lab=div_b}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l18 lab=EN}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l20 lab=VSS}
T {divider switch, 2 fins} 2190 -20 0 0 0.15 0.15 {}
C {pfet.sym} 0 200 0 0 {name=NTLS l=20n nfin=2}
C {devices/lab_pin.sym} 20 170 0 1 {name=l21 lab=tail_t}
C {devices/lab_pin.sym} -20 200 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 20 230 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 lab=VDD}
T {tail reference switch} 90 180 0 0 0.15 0.15 {}
C {devices/res.sym} 420 200 0 0 {name=RTL value=\{200k*rscale\} m=1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 lab=tail_t}
C {devices/lab_pin.sym} 420 230 0 1 {name=l26 lab=vtail}
T {about 2 uA into the tail diode} 450 180 0 0 0.15 0.15 {}
C {nfet.sym} 840 200 0 0 {name=NTLD l=40n nfin=8}
C {devices/lab_pin.sym} 860 170 0 1 {name=l27 lab=vtail}
C {devices/lab_pin.sym} 820 200 0 0 {name=l28 lab=vtail}
C {devices/lab_pin.sym} 860 230 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 860 200 0 1 {name=l30 lab=VSS}
T {tail diode, 8 fins at 40 nm} 930 180 0 0 0.15 0.15 {}
C {nfet.sym} 1260 200 0 0 {name=NTLO l=20n nfin=1}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l31 lab=vtail}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l32 lab=enb}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l34 lab=VSS}
T {pulls the tail bias low when disabled} 1350 180 0 0 0.15 0.15 {}
C {nfet.sym} 1680 200 0 0 {name=NTL l=40n nfin=8}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l36 lab=vtail}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l38 lab=VSS}
T {tail, same size as its diode} 1770 180 0 0 0.15 0.15 {}
C {nfet.sym} 2100 200 0 0 {name=NINP l=40n nfin=16}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l39 lab=ota_d}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l40 lab=vrb}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l42 lab=VSS}
T {input pair, 16 fins at 40 nm for offset} 2190 180 0 0 0.15 0.15 {}
C {nfet.sym} 0 400 0 0 {name=NINM l=40n nfin=16}
C {devices/lab_pin.sym} 20 370 0 1 {name=l43 lab=pgate}
C {devices/lab_pin.sym} -20 400 0 0 {name=l44 lab=vref}
C {devices/lab_pin.sym} 20 430 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} 20 400 0 1 {name=l46 lab=VSS}
T {input pair, 16 fins at 40 nm} 90 380 0 0 0.15 0.15 {}
C {pfet.sym} 420 400 0 0 {name=NLDD l=40n nfin=8}
C {devices/lab_pin.sym} 440 370 0 1 {name=l47 lab=ota_d}
C {devices/lab_pin.sym} 400 400 0 0 {name=l48 lab=ota_d}
C {devices/lab_pin.sym} 440 430 0 1 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 440 400 0 1 {name=l50 lab=VDD}
T {mirror load, 8 fins at 40 nm} 510 380 0 0 0.15 0.15 {}
C {pfet.sym} 840 400 0 0 {name=NLDO l=40n nfin=8}
C {devices/lab_pin.sym} 860 370 0 1 {name=l51 lab=pgate}
C {devices/lab_pin.sym} 820 400 0 0 {name=l52 lab=ota_d}
C {devices/lab_pin.sym} 860 430 0 1 {name=l53 lab=VDD}
C {devices/lab_pin.sym} 860 400 0 1 {name=l54 lab=VDD}
T {mirror load, 8 fins at 40 nm} 930 380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1260 400 0 0 {name=CCMP value=\{1p*cscale\} m=1}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l55 lab=pgate}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l56 lab=VDD}
T {dominant pole of the regulation loop} 1290 380 0 0 0.15 0.15 {}
C {pfet.sym} 1680 400 0 0 {name=NOFF l=20n nfin=1}
C {devices/lab_pin.sym} 1700 370 0 1 {name=l57 lab=pgate}
C {devices/lab_pin.sym} 1660 400 0 0 {name=l58 lab=EN}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1700 400 0 1 {name=l60 lab=VDD}
T {turns the mirror off when disabled} 1770 380 0 0 0.15 0.15 {}
C {pfet.sym} 2100 400 0 0 {name=NMST l=40n nfin=64}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l61 lab=vrb}
C {devices/lab_pin.sym} 2080 400 0 0 {name=l62 lab=pgate}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 2120 400 0 1 {name=l64 lab=VDD}
T {master, 8 uA, 64 fins for matching} 2190 380 0 0 0.15 0.15 {}
C {devices/res.sym} 0 600 0 0 {name=RB value=\{48.1k*rscale\} m=1}
C {devices/lab_pin.sym} 0 570 0 1 {name=l65 lab=vrb}
C {devices/lab_pin.sym} 0 630 0 1 {name=l66 lab=VSS}
T {sets 8 uA at 0.385 V; scales with R1 so Icp*R1 holds} 30 580 0 0 0.15 0.15 {}
C {pfet.sym} 420 600 0 0 {name=NOUT l=40n nfin=64}
C {devices/lab_pin.sym} 440 570 0 1 {name=l67 lab=IBIAS}
C {devices/lab_pin.sym} 400 600 0 0 {name=l68 lab=pgate}
C {devices/lab_pin.sym} 440 630 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 440 600 0 1 {name=l70 lab=VDD}
T {output copy of the master, 8 uA} 510 580 0 0 0.15 0.15 {}
C {devices/capa.sym} 840 600 0 0 {name=CW_DIV_B value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 570 0 1 {name=l71 lab=div_b}
C {devices/lab_pin.sym} 840 630 0 1 {name=l72 lab=VSS}
C {devices/capa.sym} 1260 600 0 0 {name=CW_DIV_T value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l73 lab=div_t}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l74 lab=VSS}
C {devices/capa.sym} 1680 600 0 0 {name=CW_ENB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 570 0 1 {name=l75 lab=enb}
C {devices/lab_pin.sym} 1680 630 0 1 {name=l76 lab=VSS}
C {devices/capa.sym} 2100 600 0 0 {name=CW_OTA_D value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 570 0 1 {name=l77 lab=ota_d}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l78 lab=VSS}
C {devices/capa.sym} 0 800 0 0 {name=CW_PGATE value=\{cwire\} m=1}
C {devices/lab_pin.sym} 0 770 0 1 {name=l79 lab=pgate}
C {devices/lab_pin.sym} 0 830 0 1 {name=l80 lab=VSS}
C {devices/capa.sym} 420 800 0 0 {name=CW_TAIL value=\{cwire\} m=1}
C {devices/lab_pin.sym} 420 770 0 1 {name=l81 lab=tail}
C {devices/lab_pin.sym} 420 830 0 1 {name=l82 lab=VSS}
C {devices/capa.sym} 840 800 0 0 {name=CW_TAIL_T value=\{cwire\} m=1}
C {devices/lab_pin.sym} 840 770 0 1 {name=l83 lab=tail_t}
C {devices/lab_pin.sym} 840 830 0 1 {name=l84 lab=VSS}
C {devices/capa.sym} 1260 800 0 0 {name=CW_VRB value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l85 lab=vrb}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l86 lab=VSS}
C {devices/capa.sym} 1680 800 0 0 {name=CW_VREF value=\{cwire\} m=1}
C {devices/lab_pin.sym} 1680 770 0 1 {name=l87 lab=vref}
C {devices/lab_pin.sym} 1680 830 0 1 {name=l88 lab=VSS}
C {devices/capa.sym} 2100 800 0 0 {name=CW_VTAIL value=\{cwire\} m=1}
C {devices/lab_pin.sym} 2100 770 0 1 {name=l89 lab=vtail}
C {devices/lab_pin.sym} 2100 830 0 1 {name=l90 lab=VSS}
