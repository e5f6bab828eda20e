CAVRIN amplifier alone at 2 GHz, fed from the protection's output impedance into the buffer's input impedance
.include model.inc
.include wires_lna.inc
.include terminations_lna.inc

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

* The protection ports of the core sit at the core node's dc level of VSS, so its
* diodes and their couplings load the amplifier as in the whole IP.
xcore vss vss g d out p f gate3 pgate pgrf nbias hi hi_b vcas clampg vddp vssp vddc vssc vdd vss cavrin_core
xlna in g out p f gate3 pgate pgrf nbias vcas vdd vss lna
xbias ibias nbias vcas bbias vdd vss bias
xrng gain_hi hi hi_b vdd vss range_buf

* The buffer with its input at board ground: its decoupling to VSSO and its
* response to the rails' swing, which the buffer deck with ideal rails leaves out.
xbuf 0 rfout nbias bbias vdd vss vsso outbuf
rrfout rfout 0 50 noisy=0

* The protection as a series branch from a source at board ground and a shunt
* branch to VSS, which give its output impedance and its transfer from RFIN, so
* that the swing of VSS reaches the input as through the protection. Resistances
* at 290 K.
vsource source 0 dc 0 ac 1
rsource source source_l {source_r} temp=-10.15
lsource source_l source_c {source_l}
csource source_c feed {source_c}
rshunt feed shunt_l {shunt_r} temp=-10.15
lshunt shunt_l shunt_c {shunt_l}
cshunt shunt_c vss {shunt_c}
vmeter in feed dc 0

* noiseless load, opened to read the output impedance
rload out load_l {load_r} noisy=0
lload load_l load_c {load_l}
cload load_c vss {load_c}
iinject 0 out dc 0 ac 0

* stands for the buffer's signal current in the shared supply
isupply 0 vdd dc 0 ac 0

.control
set num_threads=1
ac lin 1 2e9 2e9
wrdata lna_hi_source.txt v(in)-v(vss) v(out)-v(vss) i(vmeter)
noise v(out,vss) vsource lin 1 2e9 2e9
wrdata lna_hi_noise.txt inoise_spectrum
alter vsource acmag = 0
alter isupply acmag = 1
ac lin 1 2e9 2e9
wrdata lna_hi_supply.txt v(in)-v(vss) v(out)-v(vss) i(vmeter)
alter isupply acmag = 0
alter iinject acmag = 1
alter rload = 1e15
ac lin 1 2e9 2e9
wrdata lna_hi_inject.txt v(in)-v(vss) v(out)-v(vss) i(vmeter)

* reset brings back every element altered above
alterparam high_range = 0
reset
ac lin 1 2e9 2e9
wrdata lna_lo_source.txt v(in)-v(vss) v(out)-v(vss) i(vmeter)
noise v(out,vss) vsource lin 1 2e9 2e9
wrdata lna_lo_noise.txt inoise_spectrum
alter vsource acmag = 0
alter isupply acmag = 1
ac lin 1 2e9 2e9
wrdata lna_lo_supply.txt v(in)-v(vss) v(out)-v(vss) i(vmeter)
alter isupply acmag = 0
alter iinject acmag = 1
alter rload = 1e15
ac lin 1 2e9 2e9
wrdata lna_lo_inject.txt v(in)-v(vss) v(out)-v(vss) i(vmeter)
.endc
.end
