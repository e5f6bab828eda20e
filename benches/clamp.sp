rail clamp alone, 10 us supply ramp and leakage
vsup sup 0 pwl(0 0 10u {vdd})
rsup sup vdd 1
xdut vdd 0 gate rail_clamp

.control
set num_threads=1
save vsup#branch vdd xdut.trig
tran 10n 30u

let isup = -vsup#branch*1e6
meas tran ramp_peak_ua max isup from=0 to=10u
meas tran leak_ua avg isup from=25u to=30u

* driver pmos source-gate voltage during the ramp, to hold against its threshold
let vsg = v(vdd) - v(xdut.trig)
meas tran vsg_peak_v max vsg from=0 to=10u

echo "ramp_peak_ua = $&ramp_peak_ua"
echo "leak_ua = $&leak_ua"
echo "vsg_peak_v = $&vsg_peak_v"
.endc
.end
