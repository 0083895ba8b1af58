* device noise at the PFD's nodes with REF and FB high, both latches set and the reset pending
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice

* The supply is the input that .noise refers its gain to; the output noise does not depend on it.
vdd vdd 0 dc {vdd} ac 1

* INPUTS
vref ref_s 0 {vdd}
vfb fb_s 0 {vdd}
xref ref_s ref vdd 0 bench_driver
xfb fb_s fb vdd 0 bench_driver

* PFD
xpfd ref fb up upb dn dnb vdd 0 mamvo_pfd
cw_up up 0 {cwire}
cw_upb upb 0 {cwire}
cw_dn dn 0 {cwire}
cw_dnb dnb 0 {cwire}

* PUMP SWITCHES
* The pump's switch gates as the PFD's load, fins summed over the six bits. The whole pump and its bias give
* Newton no operating point in this state, and their noise reaches none of these nodes.
nload_upb vdd upb vdd vdd pmos_lvt l=20n nfin=32
nload_up vdd up vdd vdd pmos_lvt l=20n nfin=32
nload_dn 0 dn 0 0 nmos_lvt l=20n nfin=17
nload_dnb 0 dnb 0 0 nmos_lvt l=20n nfin=17

* START
* The reset loop (five inversions) has an operating point at mid-rail, where Newton settles from any guess at
* -40 C and from some at the other corners, with tens of mV of noise on the latches. lhold ties the reset node
* to ground at DC and opens above 10 kHz (60 Mohm there), which breaks the loop: Newton then finds both latches
* set with the reset pending, every node of both paths held after its edge, in a few iterations. The shunts
* help the latches' floating inner nodes; their noise lies 10 orders below the devices'.
lhold xpfd.rst 0 1e3
.option itl1=2000 rshunt=1e12

* PROBES
* probes.spice holds the timing source of the PFD's paths (the sum of their nodes' noise over their slopes), an
* operating point that the bench checks, and one noise analysis. KLU breaks .noise, so the default solver stays.
.include probes.spice
.end
