* RING
* Stages 1 to 3 carry the start devices of stage 0 with EN tied high, so that every phase sees the same load.
.subckt mamvo_ring VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 EN PH0P PH0N PH1P PH1N PH2P PH2N PH3P PH3N VDD VSS
xstage0 PH3N PH3P PH0P PH0N VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 EN VDD VSS mamvo_vco_stage
xstage1 PH0P PH0N PH1P PH1N VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 VDD VDD VSS mamvo_vco_stage
xstage2 PH1P PH1N PH2P PH2N VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 VDD VDD VSS mamvo_vco_stage
xstage3 PH2P PH2N PH3P PH3N VCTRL BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 VDD VDD VSS mamvo_vco_stage
.ends
