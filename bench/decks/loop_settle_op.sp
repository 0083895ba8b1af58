* operating point of the settling run's front end, with the feedback held low in place of the behavioural blocks
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice
.include loop_front.spice

vstill fb_bridge 0 0

.ic v(vctrl)={vpreset} v(xlf.vc1)={vpreset}
.nodeset v(xcp.vbp)={vdd - 0.27} v(xcp.vdump)={vpreset} v(xcp.vrep)={vpreset}
.option method=trap klu
.tran 1p {tstop}
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(ref) v(fb) v(vctrl)
.endc
.end
