* pump currents over the control window: each bit alone, up and down, and the whole pump idle
.include header.spice
.include cells.spice
.include drivers.spice
.include params.spice
.include run.spice

vdd vdd 0 {vdd}
vhigh high_s 0 {vdd}
vlow low_s 0 0
xhigh high_s high vdd 0 bench_driver
xlow low_s low vdd 0 bench_driver

* BITS
* At DC the bits share only the bias nodes, whose gates draw nothing, so the current of any code is the sum of
* its bits' currents.
xbias_up0 high ibias_up0 vdd 0 mamvo_bias
xpump_up0 high low low high high low low low low low high ibias_up0 out_up0 vdd 0 mamvo_cp
xbias_dn0 high ibias_dn0 vdd 0 mamvo_bias
xpump_dn0 low high high low high low low low low low high ibias_dn0 out_dn0 vdd 0 mamvo_cp
xbias_up1 high ibias_up1 vdd 0 mamvo_bias
xpump_up1 high low low high low high low low low low high ibias_up1 out_up1 vdd 0 mamvo_cp
xbias_dn1 high ibias_dn1 vdd 0 mamvo_bias
xpump_dn1 low high high low low high low low low low high ibias_dn1 out_dn1 vdd 0 mamvo_cp
xbias_up2 high ibias_up2 vdd 0 mamvo_bias
xpump_up2 high low low high low low high low low low high ibias_up2 out_up2 vdd 0 mamvo_cp
xbias_dn2 high ibias_dn2 vdd 0 mamvo_bias
xpump_dn2 low high high low low low high low low low high ibias_dn2 out_dn2 vdd 0 mamvo_cp
xbias_up3 high ibias_up3 vdd 0 mamvo_bias
xpump_up3 high low low high low low low high low low high ibias_up3 out_up3 vdd 0 mamvo_cp
xbias_dn3 high ibias_dn3 vdd 0 mamvo_bias
xpump_dn3 low high high low low low low high low low high ibias_dn3 out_dn3 vdd 0 mamvo_cp
xbias_up4 high ibias_up4 vdd 0 mamvo_bias
xpump_up4 high low low high low low low low high low high ibias_up4 out_up4 vdd 0 mamvo_cp
xbias_dn4 high ibias_dn4 vdd 0 mamvo_bias
xpump_dn4 low high high low low low low low high low high ibias_dn4 out_dn4 vdd 0 mamvo_cp
xbias_up5 high ibias_up5 vdd 0 mamvo_bias
xpump_up5 high low low high low low low low low high high ibias_up5 out_up5 vdd 0 mamvo_cp
xbias_dn5 high ibias_dn5 vdd 0 mamvo_bias
xpump_dn5 low high high low low low low low low high high ibias_dn5 out_dn5 vdd 0 mamvo_cp

* IDLE, every bit on
xbias_off high ibias_off vdd 0 mamvo_bias
xpump_off low high low high high high high high high high high ibias_off out_off vdd 0 mamvo_cp

* OUTPUTS HELD BY THE SWEEP, current sensed per pump
vctrl vx 0 {window_low}
vup0 vx out_up0 0
vdn0 vx out_dn0 0
vup1 vx out_up1 0
vdn1 vx out_dn1 0
vup2 vx out_up2 0
vdn2 vx out_dn2 0
vup3 vx out_up3 0
vdn3 vx out_dn3 0
vup4 vx out_up4 0
vdn4 vx out_dn4 0
vup5 vx out_up5 0
vdn5 vx out_dn5 0
voff vx out_off 0

.option klu
.dc vctrl {window_low} {window_high} {(window_high - window_low) / 20}
.control
run
set wr_singlescale
set wr_vecnames
wrdata sweep.txt i(vup0) i(vdn0) i(vup1) i(vdn1) i(vup2) i(vdn2) i(vup3) i(vdn3) i(vup4) i(vdn4) i(vup5) i(vdn5) i(voff)
* The idle pump's bias nodes start the front-end transient at this corner
wrdata nodes.txt v(xbias_off.pgate) v(xbias_off.ota_d) v(xbias_off.tail) v(xbias_off.tail_t) v(xbias_off.vtail) v(xbias_off.vrb) v(xbias_off.vref) v(xbias_off.div_t) v(xbias_off.div_b) v(ibias_off) v(xpump_off.vbp) v(xpump_off.vbpt) v(xpump_off.vdump) v(xpump_off.vrep) v(xpump_off.bd_t) v(xpump_off.rpt) v(xpump_off.rps) v(xpump_off.rns) v(xpump_off.rnt) v(xpump_off.ra_nt) v(xpump_off.ra_pu) v(xpump_off.ra_pm) v(xpump_off.ra_pt) v(xpump_off.ra_nd) v(xpump_off.ra_nm) v(xpump_off.da_nt) v(xpump_off.da_pu) v(xpump_off.da_pm) v(xpump_off.da_pt) v(xpump_off.da_nd) v(xpump_off.da_nm)
.endc
.end
