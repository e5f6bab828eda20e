CAVRIN S-parameters in both ranges
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice

* package: VDD through 0.2 ohm and 1 nH, VSS through 0.05 ohm and lvss, with the
* ports and the supply and bias sources at board ground (node 0)
.param lvss=0.25n
vsupply supply 0 {vdd}
rpackage supply package 0.2
lpackage package vdd 1n
rground vss ground 0.05
lground ground 0 {lvss}

* the buffer's own ground pin VSSO, 0.05 ohm and lvsso
.param lvsso=0.25n
rgroundo vsso groundo 0.05
lgroundo groundo 0 {lvsso}

* reference current with its finite source impedance
ibias 0 ibias 100u
rbias ibias 0 1meg

* range pin through its driver resistance
vgain gain 0 {vdd}
rgain gain gain_hi 1k

* the two ports are the only terminations of RFIN and RFOUT
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout gain_hi ibias vdd vss vsso cavrin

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
