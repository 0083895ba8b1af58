** three leaves with the ports of the real ones and a few devices each
.subckt mamvo_vco_stage INP INN OUTP OUTN VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 EN VDD VSS
Nfall_n OUTN INP VSS VSS nmos_lvt l=40n nfin=64
Nrise_n OUTN INP VDD VDD pmos_lvt
+ l=40n nfin=1
Rtune_n OUTN VSS {250*rscale} m=1
Nload_p VSS OUTP VSS VSS nmos_lvt l=40n nfin=4 m=4
.ends
.subckt mamvo_d2s INP INN OUT VDD VSS
Ninput_fall_p INVP INP VSS VSS nmos_lvt l=20n nfin=8
Cwire1 INVP VSS {cwire} m=1
Nout_fall OUT INVP VSS VSS nmos_lvt l=20n nfin=2
.ends
.subckt mamvo_obuf IN OUT VDD VSS
Nfirst_fall MIDDLE IN VSS VSS nmos_lvt l=20n nfin=6
.ends
