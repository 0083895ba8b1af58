* PFD and pump at lock with FB a little after REF: the reset overlap and the edges of the PFD's paths
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice
.include noise_front.spice

vdd vdd 0 {vdd}
vref ref_s 0 pulse(0 {vdd} {first_edge} 20p 20p {0.5/fref - 20p} {1/fref})
vfb fb_s 0 pulse(0 {vdd} {first_edge + fb_lag} 20p 20p {0.5/fref - 20p} {1/fref})

* START
* As in the PFD and pump bench: uic from the PFD's reset state and the bias nodes of the DC sweep, since Newton
* ends in NaN on this deck at -40 C.
.ic v(vdd)={vdd}
.ic v(xpfd.u_ma)=0 v(xpfd.u_mq)={vdd} v(xpfd.u_sb)={vdd} v(xpfd.u_q)=0 v(xpfd.u_qb)={vdd} v(xpfd.u_qd)=0
.ic v(xpfd.d_ma)=0 v(xpfd.d_mq)={vdd} v(xpfd.d_sb)={vdd} v(xpfd.d_q)=0 v(xpfd.d_qb)={vdd} v(xpfd.d_qd)=0
.ic v(xpfd.rst_a)={vdd} v(xpfd.rst_b)=0 v(xpfd.rst_c)={vdd} v(xpfd.rst)=0
.ic v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}
.include bias.spice

.option method=gear klu minbreak=1e-15 chgtol=1e-16
.tran {tstep} {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
* The PFD's nodes and pins; the bench picks the nodes that switch between each input and its output.
wrdata front.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb)
+ v(xpfd.u_ckb) v(xpfd.u_ck) v(xpfd.u_ma) v(xpfd.u_mq) v(xpfd.umq_x) v(xpfd.umk_n) v(xpfd.umk_p) v(xpfd.usw_n)
+ v(xpfd.usw_p) v(xpfd.u_sb) v(xpfd.usq_x) v(xpfd.u_q) v(xpfd.usk_n) v(xpfd.usk_p) v(xpfd.u_qb) v(xpfd.u_qd)
+ v(xpfd.d_ckb) v(xpfd.d_ck) v(xpfd.d_ma) v(xpfd.d_mq) v(xpfd.dmq_x) v(xpfd.dmk_n) v(xpfd.dmk_p) v(xpfd.dsw_n)
+ v(xpfd.dsw_p) v(xpfd.d_sb) v(xpfd.dsq_x) v(xpfd.d_q) v(xpfd.dsk_n) v(xpfd.dsk_p) v(xpfd.d_qb) v(xpfd.d_qd)
.endc
.end
