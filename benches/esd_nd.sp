cavrin esd, 2 kV hbm negative on rfin against vdd, vss floating, unpowered
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice
.include ../netlist/esd_bus.spice

* hbm source: a -2 kV step into the uncharged 100 pF gives the discharge of 100 pF precharged to -2 kV
vzap zap 0 pwl(0 0 2n -2k)
chbm zap hbm 100p
rhbm hbm rfin 1.5k

xdut rfin rfout gain_hi ibias 0 vss cavrin

* floating pins
rvss vss 0 1g
rrfout rfout 0 1g
rgain gain_hi 0 1g
ribias ibias 0 1g

* the kit diodes carry a near-zero series resistance, which leaves tens of microamps and tenths
* of a millivolt of solver noise on their terminals; at the default tolerances that noise stalls
* the time step once the zap current has decayed
.option abstol=3e-5 vntol=3e-4

.control
set num_threads=1
save vzap#branch rfin vss xdut.xlna.g xdut.xclamp.gate
* steps of up to 2 ns once the zap current has decayed, to keep the run near a minute
tran 50p 2u 0 2n

* vdd is node 0 here, so vdd against the gate is -v(g)
let below = -v(xdut.xlna.g)
meas tran vgate_peak_v max below
let izap = abs(vzap#branch)
meas tran i_peak_a max izap
let rail = abs(v(vss))
meas tran rail_peak_v max rail

* clamp_on_us: total time with the clamp gate above vss by more than half of rail_peak_v
let above = (v(xdut.xclamp.gate) - v(vss)) gt 0.5*rail_peak_v
let ontime = integ(above)
let clamp_on_us = ontime[length(ontime)-1]*1e6

* clamp_lag_v: vdd minus clamp gate 0.4 ns after the zap edge starts
meas tran gate_at_edge find v(xdut.xclamp.gate) at=0.4n
let clamp_lag_v = -gate_at_edge

echo "vgate_peak_v = $&vgate_peak_v"
echo "i_peak_a = $&i_peak_a"
echo "rail_peak_v = $&rail_peak_v"
echo "clamp_on_us = $&clamp_on_us"
echo "clamp_lag_v = $&clamp_lag_v"
.endc
.end
