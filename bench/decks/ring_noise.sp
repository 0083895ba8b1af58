* drain current noise of the ring's devices at their bias points over a period
.include header.spice
.include run.spice
* devices.spice holds a copy of every noisy device of stage 0 at every bias point, each on ideal sources
.include devices.spice
* KLU breaks .noise, so the run keeps the sparse solver
.option sparse
.control
.include analyses.spice
.endc
.end
