model bench case: a 3 dB T pad in place of every block, at 290 K
* Writes the files that scripts/model_bench.tcl reads, in the layout of the
* decks in benches/model: run `ngspice -b network.sp` in this folder. The pad
* is matched to 50 ohm, so each input and output impedance reads 50 ohm, each
* gain -3.01 dB and each noise figure 3.01 dB.
vsource source 0 dc 0 ac 1
rsource source rfin 50 temp=-10.15
ra rfin mid 8.5499 temp=-10.15
rc mid 0 141.93 temp=-10.15
rb mid core 8.5499 temp=-10.15
rload core 0 50 noisy=0
iinject 0 core dc 0 ac 0
* the pad's centre stands for the supply node
isupply 0 mid dc 0 ac 0

.control
set num_threads=1
ac lin 1 2e9 2e9
wrdata protection_source.txt v(rfin) v(core) i(vsource)
wrdata buffer_source.txt v(rfin) v(core) i(vsource)
wrdata buffer_supply.txt i(vsource)
wrdata lna_hi_source.txt v(rfin) v(core) i(vsource)
wrdata chain_hi_source.txt v(rfin) v(core) i(vsource)
noise v(core) vsource lin 1 2e9 2e9
wrdata protection_noise.txt inoise_spectrum
wrdata lna_hi_noise.txt inoise_spectrum
wrdata chain_hi_noise.txt inoise_spectrum

alter vsource acmag = 0
alter isupply acmag = 1
ac lin 1 2e9 2e9
wrdata lna_hi_supply.txt v(rfin) v(core) i(vsource)
alter isupply acmag = 0
alter iinject acmag = 1
ac lin 1 2e9 2e9
wrdata protection_inject.txt v(rfin) v(core) i(vsource)
wrdata buffer_inject.txt v(rfin) v(core) i(vsource)
alter rload = 1e15
ac lin 1 2e9 2e9
wrdata lna_hi_inject.txt v(rfin) v(core) i(vsource)
.endc
.end
