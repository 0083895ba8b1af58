* PFD, bias, pump and loop filter, one REF-to-FB offset a reference cycle
.include header.spice
.include cells.spice
.include drivers.spice
.include params.spice
.include run.spice

vdd vdd 0 {vdd}
vddpfd vdd_pfd 0 {vdd}

* REFERENCE AND FEEDBACK: 250 MHz, 20 ps edges; feedback.spice holds vfb, whose
* rising edge in cycle k comes after the REF edge at 1 ns + k*4 ns by that cycle's offset
vref ref_s 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
.include feedback.spice
xref ref_s ref vdd 0 bench_driver
xfb fb_s fb vdd 0 bench_driver

* CONTROLS
.include pump_controls.spice

* LOOP FRONT END
xpfd ref fb up upb dn dnb vdd_pfd 0 mamvo_pfd
xbias high ibias vdd 0 mamvo_bias
xpump up upb dn dnb code0 code1 code2 code3 code4 code5 high ibias pump vdd 0 mamvo_cp
vsense pump vctrl 0
xfilter vctrl low low low vdd 0 mamvo_lf

* START
* At -40 C Newton ends in NaN on this deck at every process, and elsewhere it can settle the PFD's reset loop
* (five inversions) at mid-rail. So the run starts with uic from set node voltages: VCTRL and C1 at vstart, the
* PFD in its reset state, and the slow nodes of the bias and the pump's amplifiers at the values that the DC
* sweep found at this corner (bias.spice). The other nodes settle within the first nanosecond.
* The supplies' own .ic keeps the capacitors to VDD from starting with the whole supply across them
.ic v(vdd)={vdd} v(vdd_pfd)={vdd} v(vctrl)={vstart} v(xfilter.vc1)={vstart}
.ic v(xpfd.u_ma)=0 v(xpfd.u_mq)={vdd} v(xpfd.u_sb)={vdd} v(xpfd.u_q)=0 v(xpfd.u_qb)={vdd} v(xpfd.u_qd)=0
.ic v(xpfd.d_ma)=0 v(xpfd.d_mq)={vdd} v(xpfd.d_sb)={vdd} v(xpfd.d_q)=0 v(xpfd.d_qb)={vdd} v(xpfd.d_qd)=0
.ic v(xpfd.rst_a)={vdd} v(xpfd.rst_b)=0 v(xpfd.rst_c)={vdd} v(xpfd.rst)=0
.ic v(up)=0 v(upb)={vdd} v(dn)=0 v(dnb)={vdd}
.include bias.spice

* The kit's FinFET charges lie far below the default chgtol, and with it the step collapses once it grows past a
* few ps. Trapezoidal steps of 2 to 20 ps still failed at the drivers' edges; gear holds.
.option method=gear klu minbreak=1e-15 chgtol=1e-16
.tran {tstep} {tstop} 0 {tmax} uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vsense) v(vctrl) v(up) v(dn) i(vddpfd)
.endc
.end
