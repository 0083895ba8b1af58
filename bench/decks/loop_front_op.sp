* operating point of the settling run's front end, the filter preset, then one REF edge with one FB edge
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice
.include loop_front.spice

vsupply vdd 0 {vdd}
.ic v(vctrl)={vpreset} v(xlf.vc1)={vpreset}
* The operating point leaves the PFD's latches half way, where they stay until an edge moves them. FB rises
* with REF's first edge, which resets the PFD whatever state it found.
vfb fb_bridge 0 pulse(0 {vdd} {ref_delay} 20p 20p {0.5/fref - 20p} {1/fref})

* At -40 C Newton fails from a cold guess, and dynamic gmin stepping then needs more than the default 100
* iterations (itl1) to reach the point. Step control as in the settling run.
.option method=gear klu itl1=2000 chgtol=1e-16 rshunt=1e12
.tran 1p {tstop} 0 {max_step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata state.txt all
.endc
.end
