CAVRIN protection alone at 2 GHz: pad model, line and the drawn core's diode pairs and rails
.include model.inc
.include wires_protection.inc

* The amplifier's decoupling is not part of this block, so the rails see a clean supply.
vsupply vdd 0 {vdd}

* amplifier terminals of the core held so that its devices stay off
xcore rfin core 0 0 0 0 0 0 vdd vdd 0 0 0 0 clampg vddp vssp vddc vssc vdd 0 cavrin_core
xpad rfin 0 pad_model
xline rfin core 0 line70

* source at 290 K, noiseless load, and a current injected at the core node
vsource source 0 dc 0 ac 1
rsource source rfin 50 temp=-10.15
rload core 0 50 noisy=0
iinject 0 core dc 0 ac 0

.control
set num_threads=1
ac lin 1 2e9 2e9
wrdata protection_source.txt v(rfin) v(core) i(vsource)
noise v(core) vsource lin 1 2e9 2e9
wrdata protection_noise.txt inoise_spectrum

alter vsource acmag = 0
alter iinject acmag = 1
ac lin 1 2e9 2e9
wrdata protection_inject.txt v(rfin) v(core) i(vsource)
.endc
.end
