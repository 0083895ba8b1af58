* device noise at the PFD's nodes with REF high and FB low, both latches reset
.include header.spice
.include cells.spice
.include drivers.spice
.include run.spice

* The supply is the input that .noise refers its gain to; the output noise does not depend on it.
vdd vdd 0 dc {vdd} ac 1

* INPUTS
vref ref_s 0 {vdd}
vfb fb_s 0 0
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
* With both inputs low the reset loop has an operating point at mid-rail, where Newton settles and which puts
* tens of mV of noise on the latches. With REF high and FB low, Newton finds both latches reset, the state of
* every path node before its edge but REF's own inverters. Nodesets from the transient made gmin and source
* stepping fail, and so did a second analysis in the same run.
* Source stepping reaches the point only with more iterations (itl1) and a 1e12 ohm shunt on every node, whose
* own noise lies 10 orders below the devices'.
.option itl1=2000 rshunt=1e12

* PROBES
* probes.spice holds the timing source of the PFD's paths (the sum of their nodes' noise over their slopes) and
* one noise analysis of it. KLU breaks .noise, so the default solver stays.
.include probes.spice
.end
