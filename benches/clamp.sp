rail clamp in the unbiased core, 10 us supply ramp and leakage
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1

* every amplifier device held off: n gates at vss, p gates at vdd, the range pins
* in the high range, the line ends returned to vss as through rdc
xdut pad core 0 d out p f 0 vdd vdd 0 vdd 0 0 clampg vddp vssp vddc vssc vdd 0 cavrin_core
rpad pad 0 5k
rcore core 0 5k
rd d 0 1g
rout out 0 1g
rp p 0 1g
rf f 0 1g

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
