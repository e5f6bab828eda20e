model bench case: the 3 dB T pad with 1 nH in its input arm
* Writes the protection and chain files that scripts/model_bench.tcl reads:
* run `ngspice -b network.sp` in this folder. At 2 GHz z11 is 150.48 + j12.566
* ohm, z21 and z12 141.93 ohm, z22 150.48 ohm, and the input impedance with
* the 50 ohm load is 50.0 + j12.566 ohm, so S11 is -18.08 dB.
vsource source 0 dc 0 ac 1
rsource source rfin 50 temp=-10.15
la rfin arm 1n
ra arm mid 8.5499 temp=-10.15
rc mid 0 141.93 temp=-10.15
rb mid core 8.5499 temp=-10.15
rload core 0 50 noisy=0
iinject 0 core dc 0 ac 0

.control
set num_threads=1
ac lin 1 2e9 2e9
wrdata protection_source.txt v(rfin) v(core) i(vsource)
wrdata chain_hi_source.txt v(rfin) v(core) i(vsource)
noise v(core) vsource lin 1 2e9 2e9
wrdata protection_noise.txt inoise_spectrum
wrdata chain_hi_noise.txt inoise_spectrum
alter vsource acmag = 0
alter iinject acmag = 1
ac lin 1 2e9 2e9
wrdata protection_inject.txt v(rfin) v(core) i(vsource)
.endc
.end
