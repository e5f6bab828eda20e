CAVRIN amplifier alone at 2 GHz, fed from the protection's output impedance into the buffer's input impedance
.include model.inc
.include wires_lna.inc
.include terminations_lna.inc

vsupply supply 0 {vdd}
rpackage supply package 0.2
lpackage package vdd 1n
ibias vdd ibias 100u
rbias vdd ibias 1meg
* range pin, high_range 1 or 0
.param high_range=1
vgain gain 0 {vdd*high_range}
rgain gain gain_hi 1k

* The protection ports of the core sit at the core node's dc level of 0 V, so its
* diodes and their couplings load the amplifier as in the whole IP.
xcore 0 0 g d out p f gate3 pgate pgrf nbias hi hi_b vcas clampg vddp vssp vddc vssc vdd 0 cavrin_core
xlna in g out p f gate3 pgate pgrf nbias vcas vdd 0 lna
xbias ibias nbias vcas bbias vdd 0 bias
xrng gain_hi hi hi_b vdd 0 range_buf

* source impedance, its resistance at 290 K
vsource source 0 dc 0 ac 1
rsource source source_l {source_r} temp=-10.15
lsource source_l source_c {source_l}
csource source_c in {source_c}

* noiseless load, opened to read the output impedance
rload out load_l {load_r} noisy=0
lload load_l load_c {load_l}
cload load_c 0 {load_c}
iinject 0 out dc 0 ac 0

* stands for the buffer's signal current in the shared supply
isupply 0 vdd dc 0 ac 0

.control
set num_threads=1
ac lin 1 2e9 2e9
wrdata lna_hi_source.txt v(in) v(out) i(vsource)
noise v(out) vsource lin 1 2e9 2e9
wrdata lna_hi_noise.txt inoise_spectrum
alter vsource acmag = 0
alter isupply acmag = 1
ac lin 1 2e9 2e9
wrdata lna_hi_supply.txt v(in) v(out) i(vsource)
alter isupply acmag = 0
alter iinject acmag = 1
alter rload = 1e15
ac lin 1 2e9 2e9
wrdata lna_hi_inject.txt v(in) v(out) i(vsource)

* reset brings back every element altered above
alterparam high_range = 0
reset
ac lin 1 2e9 2e9
wrdata lna_lo_source.txt v(in) v(out) i(vsource)
noise v(out) vsource lin 1 2e9 2e9
wrdata lna_lo_noise.txt inoise_spectrum
alter vsource acmag = 0
alter isupply acmag = 1
ac lin 1 2e9 2e9
wrdata lna_lo_supply.txt v(in) v(out) i(vsource)
alter isupply acmag = 0
alter iinject acmag = 1
alter rload = 1e15
ac lin 1 2e9 2e9
wrdata lna_lo_inject.txt v(in) v(out) i(vsource)
.endc
.end
