* Pump controls through bench drivers: HIGH, LOW and the code's bits bit0 to bit5 from run.spice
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
