CAVRIN whole IP at 2 GHz in both ranges, the reference for the model
.include model.inc

* package as in the sparam bench, every source at board ground
vsupply supply 0 {vdd}
rpackage supply package 0.2
lpackage package vdd 1n
.param lvss=0.25n
rground vss ground 0.05
lground ground 0 {lvss}
.param lvsso=0.25n
rgroundo vsso groundo 0.05
lgroundo groundo 0 {lvsso}
ibias 0 ibias 100u
rbias ibias 0 1meg
* range pin, high_range 1 or 0
.param high_range=1
vgain gain 0 {vdd*high_range}
rgain gain gain_hi 1k

vsource source 0 dc 0 ac 1
rsource source rfin 50 temp=-10.15
rload rfout 0 50 noisy=0

xdut rfin rfout gain_hi ibias vdd vss vsso cavrin

.control
set num_threads=1
ac lin 1 2e9 2e9
wrdata chain_hi_source.txt v(rfin) v(rfout) i(vsource)
noise v(rfout) vsource lin 1 2e9 2e9
wrdata chain_hi_noise.txt inoise_spectrum

alterparam high_range = 0
reset
ac lin 1 2e9 2e9
wrdata chain_lo_source.txt v(rfin) v(rfout) i(vsource)
noise v(rfout) vsource lin 1 2e9 2e9
wrdata chain_lo_noise.txt inoise_spectrum
.endc
.end
