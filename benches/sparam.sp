CAVRIN S-parameters in both ranges
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice

* supply through the package
vsupply supply 0 {vdd}
rpackage supply package 0.2
lpackage package vdd 1n

* reference current with its finite source impedance
ibias vdd ibias 100u
rbias vdd ibias 1meg

* range pin through its driver resistance
vgain gain 0 {vdd}
rgain gain gain_hi 1k

* the two ports are the only terminations of RFIN and RFOUT
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout gain_hi ibias vdd 0 cavrin

.control
set num_threads=1

* high range
sp lin 199 0.1e9 10e9
wrdata sparam_hi.txt s_1_1 s_2_1 s_1_2 s_2_2

* low range
alter vgain dc = 0
sp lin 199 0.1e9 10e9
wrdata sparam_lo.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
