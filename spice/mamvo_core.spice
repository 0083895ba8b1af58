* Mamvo analog loop: PFD, pump, filter, ring, phase buffers, outputs and divider

.subckt mamvo_core REF CLK_IP CLK_IN CLK_QP CLK_QN DIVCLK P0 P1 P2 P3 EXT0 EXT1
+ BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 CPEN FORCE FSEL0 FSEL1 EN VDD VSS

* SUPPLY METERS
* Zero-volt sources between VDD and each block group's rail, whose currents the power bench reads.
* Every block sits on exactly one of them.
vfront VDD VDD_FRONT 0 $ PFD, bias, pump and filter ladder
vring VDD VDD_RING 0 $ four ring stages
vd2s VDD VDD_D2S 0 $ eight phase converters
vobuf VDD VDD_OBUF 0 $ four output buffers and their loads
vdiv VDD VDD_DIV 0 $ divider chain, register and DIVCLK driver

* PHASE DETECTOR AND PUMP
xpfd REF DIVCLK UP UPB DN DNB VDD_FRONT VSS mamvo_pfd
xbias EN IBIAS VDD_FRONT VSS mamvo_bias
xcp UP UPB DN DNB ICP0 ICP1 ICP2 ICP3 ICP4 ICP5 CPEN IBIAS VCTRL VDD_FRONT VSS mamvo_cp
xlf VCTRL FORCE FSEL0 FSEL1 VDD_FRONT VSS mamvo_lf

* RING
xring VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 EN PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N VDD_RING VSS mamvo_ring

* PHASE BUFFERS
* Every phase drives exactly one d2s as INP and one as INN, so all eight carry the same load.
xd2s_ip PH0P PH0N IP VDD_D2S VSS mamvo_d2s
xd2s_in PH0N PH0P IN VDD_D2S VSS mamvo_d2s
xd2s_qp PH2P PH2N QP VDD_D2S VSS mamvo_d2s
xd2s_qn PH2N PH2P QN VDD_D2S VSS mamvo_d2s
xd2s_div PH1P PH1N DIVIN VDD_D2S VSS mamvo_d2s
xd2s_dummy1 PH1N PH1P DUMMY1 VDD_D2S VSS mamvo_d2s
xd2s_dummy3 PH3P PH3N DUMMY3 VDD_D2S VSS mamvo_d2s
xd2s_dummy3n PH3N PH3P DUMMY3N VDD_D2S VSS mamvo_d2s

* OUTPUTS
xobuf_ip IP CLK_IP VDD_OBUF VSS mamvo_obuf
xobuf_in IN CLK_IN VDD_OBUF VSS mamvo_obuf
xobuf_qp QP CLK_QP VDD_OBUF VSS mamvo_obuf
xobuf_qn QN CLK_QN VDD_OBUF VSS mamvo_obuf

* DIVIDER
xdiv DIVIN P0 P1 P2 P3 EXT0 EXT1 DIVCLK VDD_DIV VSS mamvo_div

* WIRE LOADS
cw_up UP VSS {cwire}
cw_upb UPB VSS {cwire}
cw_dn DN VSS {cwire}
cw_dnb DNB VSS {cwire}
cw_ibias IBIAS VSS {cwire}
cw_vctrl VCTRL VSS {cwire}
cw_ph0p PH0P VSS {cwire}
cw_ph0n PH0N VSS {cwire}
cw_ph1p PH1P VSS {cwire}
cw_ph1n PH1N VSS {cwire}
cw_ph2p PH2P VSS {cwire}
cw_ph2n PH2N VSS {cwire}
cw_ph3p PH3P VSS {cwire}
cw_ph3n PH3N VSS {cwire}
cw_ip IP VSS {cwire}
cw_in IN VSS {cwire}
cw_qp QP VSS {cwire}
cw_qn QN VSS {cwire}
cw_divin DIVIN VSS {cwire}
cw_dummy1 DUMMY1 VSS {cwire}
cw_dummy3 DUMMY3 VSS {cwire}
cw_dummy3n DUMMY3N VSS {cwire}
.ends mamvo_core
