* operating point of the settling run's front end, the filter preset, then one REF edge with one FB edge
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice

* REFERENCE
vref ref_ideal 0 pulse(0 {vdd} {ref_delay} 20p 20p {0.5/fref - 20p} {1/fref})
xref ref_ideal ref vdd 0 bench_driver

* STATIC CODES
* Through bench drivers: at ff and -40 C the operating point fails with ideal sources on these nets. The
* reference and the codes stay ahead of the front end, since the netlist's order moves the filter's slowest node
* at the end of this run by up to 1.2 mV.
vicp0 icp0_ideal 0 {icp0*vdd}
vicp1 icp1_ideal 0 {icp1*vdd}
vicp2 icp2_ideal 0 {icp2*vdd}
vicp3 icp3_ideal 0 {icp3*vdd}
vicp4 icp4_ideal 0 {icp4*vdd}
vicp5 icp5_ideal 0 {icp5*vdd}
vcpen cpen_ideal 0 {cpen*vdd}
ven en_ideal 0 {vdd}
vlow low_ideal 0 0
xicp0 icp0_ideal icp0 vdd 0 bench_driver
xicp1 icp1_ideal icp1 vdd 0 bench_driver
xicp2 icp2_ideal icp2 vdd 0 bench_driver
xicp3 icp3_ideal icp3 vdd 0 bench_driver
xicp4 icp4_ideal icp4 vdd 0 bench_driver
xicp5 icp5_ideal icp5 vdd 0 bench_driver
xcpen cpen_ideal cpen vdd 0 bench_driver
xen en_ideal en vdd 0 bench_driver
xlow low_ideal low vdd 0 bench_driver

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
