CAVRIN whole IP in transient: supply ramp, 2 GHz tone, range switched both ways
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice
.include ../netlist/esd_bus.spice

* supply ramp through the package
vsupply supply 0 pwl(0 0 10u {vdd})
rpackage supply package 0.2
lpackage package vdd 1n
ibias vdd ibias 100u
rbias vdd ibias 1meg

* range pin: high with the supply, low at 11.6 us, high again at 12.7 us
vgain gain 0 pwl(0 0 10u {vdd} 11.6u {vdd} 11.6002u 0 12.7u 0 12.7002u {vdd})
rgain gain gain_hi 1k

* -40 dBm available from 50 ohm, gated to three windows of about 100 cycles,
* each starting 1 us (five times the 200 ns settling budget) after its switch
venvelope envelope 0 pwl(0 0 11.5u 0 11.501u 1 11.561u 1 11.562u 0
+ 12.6u 0 12.601u 1 12.661u 1 12.662u 0
+ 13.7u 0 13.701u 1 13.761u 1 13.762u 0)
bsource emf 0 v = 6.325m * v(envelope) * sin(2 * pi * 2e9 * time)
rsource emf rfin 50
rload rfout 0 50

* step control: each triangle corner is a breakpoint, so the windows get
* steps of a few ps while the ramp and the settling run at the error limit
vstep1 step1 0 pulse(0 1 11.499u 25p 25p 0 50p 1260)
vstep2 step2 0 pulse(0 1 12.599u 25p 25p 0 50p 1260)
vstep3 step3 0 pulse(0 1 13.699u 25p 25p 0 50p 1260)
rstep1 step1 0 1k
rstep2 step2 0 1k
rstep3 step3 0 1k

xdut rfin rfout gain_hi ibias vdd 0 cavrin

.control
set num_threads=1
save v(envelope) v(emf) v(rfout) v(gain_hi) v(xdut.xlna.g)
tran 20p 13.77u 0 5n
wrdata system.txt v(envelope) v(emf) v(rfout) v(gain_hi) v(xdut.xlna.g)
.endc
.end
