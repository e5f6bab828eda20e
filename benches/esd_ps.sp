cavrin esd, 2 kV hbm positive on rfin against vss, vdd floating, unpowered
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice

* hbm source: a 2 kV step into the uncharged 100 pF gives the discharge of 100 pF precharged to 2 kV
* the zap is held at 0 V for 5 ns, so that the start of every node can be read before it
vzap zap 0 pwl(0 0 5n 0 7n 2k)
chbm zap hbm 100p
rhbm hbm rfin 1.5k

xdut rfin rfout gain_hi ibias vdd 0 0 cavrin

* floating pins
rvdd vdd 0 1g
rrfout rfout 0 1g
rgain gain_hi 0 1g
ribias ibias 0 1g

* the kit diodes carry a near-zero series resistance, which leaves tens of microamps and tenths
* of a millivolt of solver noise on their terminals; at the default tolerances that noise stalls
* the time step once the zap current has decayed
.option abstol=3e-5 vntol=3e-4

.control
set num_threads=1
save all
save vzap#branch rfin vdd xdut.core xdut.clampg xdut.vddp xdut.vddc
+ l.xdut.xline.l1#branch l.xdut.xline.l12#branch
+ xdut.g xdut.d xdut.out xdut.p xdut.f xdut.gate3 xdut.pgrf xdut.vcas xdut.hi_b
+ xdut.xbuf.gate xdut.xbuf.source
* an unpowered chip starts with every node at 0 V. uic with no .ic list gives exactly that;
* an operating point with the floating rail on 1 gohm is arbitrary once the diode leakage
* falls under gmin. every node is written at the end of the hold for the start check
stop when time > 5n
tran 50p 2.005u 0 2n uic
set filetype=ascii
write esd_ps_start.raw
delete all
* steps of up to 2 ns once the zap current has decayed, to keep the run near a minute
resume
wrdata esd_ps.txt v(xdut.g) v(vdd)

meas tran vgate_peak_v max v(xdut.g)
let izap = abs(vzap#branch)
meas tran i_peak_a max izap
* the peak is the end of the rise, so the leg figures are read where the current first
* comes within 0.1 % of it
let near_peak = 0.999*i_peak_a
meas tran t_peak when izap=near_peak rise=1
let rail = abs(v(vdd))
meas tran rail_peak_v max rail

* clamp_on_us: total time with the clamp gate above half of the rail, which the driver holds
* until the trigger lets go, while the rail is above 0.3 V
let above = (v(xdut.clampg) gt 0.5*rail) * (rail gt 0.3)
let ontime = integ(above)
let clamp_on_us = ontime[length(ontime)-1]*1e6

* clamp_lag_v: rail minus clamp gate 0.4 ns after the zap edge starts, at 5.4 ns
meas tran rail_at_edge find v(vdd) at=5.4n
meas tran gate_at_edge find v(xdut.clampg) at=5.4n
let clamp_lag_v = rail_at_edge - gate_at_edge

* oxide_peak_v: largest gate-to-terminal voltage of M1, Mp, M2, M3, Msw and the follower,
* carried as a running elementwise maximum, max(a, b) = (a + b + |a - b|) / 2
let vddrail = v(vdd)
let vssrail = 0*v(vdd)
let oxide = abs(v(xdut.g) - v(xdut.d))
let pair = abs(v(xdut.g) - vssrail)
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.pgrf) - v(xdut.d))
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.pgrf) - vddrail)
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.vcas) - v(xdut.out))
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.vcas) - v(xdut.d))
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.vcas) - vssrail)
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.gate3) - vddrail)
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.gate3) - v(xdut.d))
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.gate3) - vssrail)
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.hi_b) - v(xdut.p))
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.hi_b) - v(xdut.f))
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.hi_b) - vssrail)
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.xbuf.gate) - vddrail)
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.xbuf.gate) - v(xdut.xbuf.source))
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
let pair = abs(v(xdut.xbuf.gate) - vssrail)
let oxide = 0.5*(oxide + pair + abs(oxide - pair))
meas tran oxide_peak_v max oxide

* leg resistance as simulated, drop over current at the zap current peak: the pad pair takes
* the zap current less what enters the line, the core pair what leaves it
let ipad = abs(vzap#branch) - l.xdut.xline.l1#branch
let dpad = v(xdut.vddp) - v(vdd)
meas tran ipad_at_peak find ipad at=t_peak
meas tran dpad_at_peak find dpad at=t_peak
let leg_vddp_ohm = dpad_at_peak / ipad_at_peak
let dcore = v(xdut.vddc) - v(vdd)
meas tran icore_at_peak find l.xdut.xline.l12#branch at=t_peak
meas tran dcore_at_peak find dcore at=t_peak
let leg_vddc_ohm = dcore_at_peak / icore_at_peak

echo "vgate_peak_v = $&vgate_peak_v"
echo "i_peak_a = $&i_peak_a"
echo "rail_peak_v = $&rail_peak_v"
echo "clamp_on_us = $&clamp_on_us"
echo "clamp_lag_v = $&clamp_lag_v"
echo "oxide_peak_v = $&oxide_peak_v"
echo "leg_vddp_ohm = $&leg_vddp_ohm"
echo "leg_vddc_ohm = $&leg_vddc_ohm"
.endc
.end
