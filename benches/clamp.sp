rail clamp in the unbiased core, 10 us supply ramp and leakage
* package: VDD through 0.2 ohm and 1 nH, VSS through 0.05 ohm and lvss, the supply at
* board ground (node 0)
.param lvss=0.25n
vsup sup 0 pwl(0 0 10u {vdd})
rpackage sup package 0.2
lpackage package vdd 1n
rground vss ground 0.05
lground ground 0 {lvss}

* every amplifier device held off: n gates at vss, p gates at vdd, the range pins
* in the high range, the line ends returned to vss as through rdc
xdut pad core vss d out p f vss vdd vdd vss vdd vss vss clampg vddp vssp vddc vssc vdd vss cavrin_core
rpad pad vss 5k
rcore core vss 5k
rd d vss 1g
rout out vss 1g
rp p vss 1g
rf f vss 1g

.control
set num_threads=1
save vsup#branch vdd clampg
tran 10n 30u

let isup = -vsup#branch*1e6
meas tran ramp_peak_ua max isup from=0 to=10u
meas tran leak_ua avg isup from=25u to=30u

* the clamp gate during the ramp, to show the driver holds it off
meas tran clamp_gate_peak_v max v(clampg) from=0 to=10u

echo "ramp_peak_ua = $&ramp_peak_ua"
echo "leak_ua = $&leak_ua"
echo "clamp_gate_peak_v = $&clamp_gate_peak_v"
.endc
.end
