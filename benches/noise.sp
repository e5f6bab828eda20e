CAVRIN noise figure from 0.5 to 3 GHz in the high range
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice
.include ../netlist/range_buf.spice
.include ../netlist/bias.spice
.include ../netlist/outbuf.spice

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
ibias 0 ibias 100u
rbias ibias 0 1meg
vgain gain 0 {vdd}
rgain gain gain_hi 1k

* The source resistor must be at 290 K. ngspice offsets a resistor's instance temp by
* TNOM (27 C, which no option here changes), whatever the circuit temperature, so
* temp=-10.15 gives 16.85 C (tests/noise_source.test holds this line to it). The load is
* noiseless.
vsource source 0 dc 0 ac 1
rsource source rfin 50 temp=-10.15
rload rfout 0 50 noisy=0

xdut rfin rfout gain_hi ibias vdd vss vsso cavrin

.control
set num_threads=1
noise v(rfout) vsource lin 26 0.5e9 3e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
