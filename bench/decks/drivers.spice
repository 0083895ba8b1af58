* Bench drivers: real source impedance and real edges between ideal sources and the IP

.subckt bench_inverter A Y VDD VSS
N1 Y A VSS VSS nmos_lvt l=20n nfin=4
N2 Y A VDD VDD pmos_lvt l=20n nfin=4
.ends bench_inverter

* Two inverters keep the source's sense
.subckt bench_driver A Y VDD VSS
x1 A MID VDD VSS bench_inverter
x2 MID Y VDD VSS bench_inverter
.ends bench_driver
