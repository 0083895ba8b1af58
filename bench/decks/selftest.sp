* five-inverter ring, a check of the bench plumbing
.include header.spice
.include cells.spice
.include run.spice
vdd vdd 0 {vdd}
x1 n1 n2 vdd 0 inv
x2 n2 n3 vdd 0 inv
x3 n3 n4 vdd 0 inv
x4 n4 n5 vdd 0 inv
x5 n5 n1 vdd 0 inv
.ic v(n1)=0 v(n2)=0.7 v(n3)=0
.option method=trap
.tran 0.5p {tstop} uic
.meas tran period trig v(n1) val=0.35 rise=3 targ v(n1) val=0.35 rise=4
.control
run
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(n1)
.endc
.end
