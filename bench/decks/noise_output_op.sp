* device noise at the nodes of the output path and the divider, in the state before their edges
.include header.spice
.include cells.spice
.include drivers.spice
.include mamvo_div.spice
.include run.spice
.include noise_output.spice

* The supply is the input that .noise refers its gain to; the output noise does not depend on it.
vdd vdd 0 dc {vdd} ac 1
vclock_p clock_p 0 {level_p}
vclock_n clock_n 0 {level_n}

* START
* state.spice holds a .nodeset of every node from the transient just before the edges, which picks the latches'
* state.
.include state.spice

* PROBES
* probes.spice holds a timing source for each path (the sum of its nodes' noise over their slopes) and one
* noise analysis of each, each spectrum written to its own file.
* KLU breaks .noise, so the default solver stays. Newton's direct attempt fails on the latches from any guess,
* and the stepping reaches the point only with more iterations (itl1) and a 1e12 ohm shunt on every node, whose
* own noise lies 10 orders below the devices'. Each noise analysis solves the point again, and at tt the failed
* direct attempt took 7 of its 11 CPU s, so noopiter goes straight to the stepping: the node voltages moved by
* 16 uV at most.
.option itl1=2000 rshunt=1e12 noopiter
.include probes.spice
.end
