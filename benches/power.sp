CAVRIN supply power after a 10 us supply ramp, each range
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice

* package: VDD through 0.2 ohm and 1 nH, VSS through 0.05 ohm and lvss, with the
* ports and the supply and bias sources at board ground (node 0)
.param lvss=0.25n

* 10 us supply ramp
vsupply supply 0 pwl(0 0 10u {vdd})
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

* the range pin rises with the supply in the high range
vgain gain 0 pwl(0 0 10u {vdd})
rgain gain gain_hi 1k

rport1 rfin 0 50
rport2 rfout 0 50
xdut rfin rfout gain_hi ibias vdd vss vsso cavrin

.control
set num_threads=1
save supply i(vsupply)

tran 10n 13u 0 20n
meas tran current_hi avg i(vsupply) from=12u to=13u
meas tran supply_hi avg v(supply) from=12u to=13u
let power_hi = -current_hi * supply_hi * 1e3
echo "power_hi_mw = $&power_hi"
echo "power_hi_mw $&power_hi" > power.txt

alter @vgain[pwl] = [ 0 0 10u 0 ]
tran 10n 13u 0 20n
meas tran current_lo avg i(vsupply) from=12u to=13u
meas tran supply_lo avg v(supply) from=12u to=13u
let power_lo = -current_lo * supply_lo * 1e3
echo "power_lo_mw = $&power_lo"
echo "power_lo_mw $&power_lo" >> power.txt
.endc
.end
