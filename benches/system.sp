CAVRIN whole IP in transient: supply ramp, 2 GHz tone, range switched both ways
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice

* package: VDD through 0.2 ohm and 1 nH, VSS through 0.05 ohm and lvss, with the
* ports and the supply and bias sources at board ground (node 0)
.param lvss=0.25n
vsupply supply 0 pwl(0 0 10u {vdd})
rpackage supply package 0.2
lpackage package vdd 1n
rground vss ground 0.05
lground ground 0 {lvss}

* the buffer's own ground pin VSSO, 0.05 ohm and lvsso
.param lvsso=0.25n
rgroundo vsso groundo 0.05
lgroundo groundo 0 {lvsso}
* the reference current rises with the supply, so the ramp is also the bias start-up
ibias 0 ibias pwl(0 0 10u 100u)
rbias ibias 0 1meg

* range pin: high with the supply, low at 11.6 us, high again at 12.7 us
vgain gain 0 pwl(0 0 10u {vdd} 11.6u {vdd} 11.6002u 0 12.7u 0 12.7002u {vdd})
rgain gain gain_hi 1k

* -40 dBm available from 50 ohm, gated to three windows of 120 cycles, each starting
* 1 us (five times the 200 ns settling budget) after its switch
.include system_envelope.inc
bsource emf 0 v = 6.325m * v(envelope) * sin(2 * pi * 2e9 * time)
rsource emf rfin 50
rload rfout 0 50

xdut rfin rfout gain_hi ibias vdd vss vsso cavrin

.control
set num_threads=1
save v(envelope) v(emf) v(rfout) v(gain_hi) v(xdut.g)
tran 20p 13.77u 0 5n
wrdata system.txt v(envelope) v(emf) v(rfout) v(gain_hi) v(xdut.g)
.endc
.end
