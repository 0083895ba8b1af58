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
vhigh high_s 0 {vdd}
vlow low_s 0 0
xhigh high_s high vdd 0 bench_driver
xlow low_s low vdd 0 bench_driver
v0 code0_s 0 {bit0*vdd}
v1 code1_s 0 {bit1*vdd}
v2 code2_s 0 {bit2*vdd}
v3 code3_s 0 {bit3*vdd}
v4 code4_s 0 {bit4*vdd}
v5 code5_s 0 {bit5*vdd}
x0 code0_s code0 vdd 0 bench_driver
x1 code1_s code1 vdd 0 bench_driver
x2 code2_s code2 vdd 0 bench_driver
x3 code3_s code3 vdd 0 bench_driver
x4 code4_s code4 vdd 0 bench_driver
x5 code5_s code5 vdd 0 bench_driver

* LOOP FRONT END
xpfd ref fb up upb dn dnb vdd_pfd 0 mamvo_pfd
xbias high ibias vdd 0 mamvo_bias
xpump up upb dn dnb code0 code1 code2 code3 code4 code5 high ibias pump vdd 0 mamvo_cp
vsense pump vctrl 0
xfilter vctrl low low low vdd 0 mamvo_lf
.ic v(vctrl)={vstart} v(xfilter.vc1)={vstart}
* Hints for the operating point: the amplifiers hold these copies of VCTRL
.nodeset v(xpump.vbp)={vdd - 0.27} v(xpump.vdump)={vstart} v(xpump.vrep)={vstart}

.option method=trap
.tran {tstep} {tstop} 0 {tstep}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt i(vsense) v(vctrl) v(up) v(dn) i(vddpfd)
.endc
.end
