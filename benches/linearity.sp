CAVRIN input 1 dB compression at 2 GHz in both ranges
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice

* package: VDD through 0.2 ohm and 1 nH, VSS through 0.05 ohm and lvss, with the
* ports and the supply and bias sources at board ground (node 0)
.param lvss=0.25n
vsupply supply 0 {vdd}
rpackage supply package 0.2
lpackage package vdd 1n
rground vss ground 0.05
lground ground 0 {lvss}

* the buffer's own ground pin VSSO, 0.05 ohm and lvsso
.param lvsso=0.25n
rgroundo vsso groundo 0.05
lgroundo groundo 0 {lvsso}

* reference current with its finite source impedance
ibias 0 ibias 100u
rbias ibias 0 1meg

* range pin through its driver resistance
vgain gain 0 {vdd}
rgain gain gain_hi 1k

* 2 GHz tone from 50 ohm into a 50 ohm load, amplitude set for each run
vsource emf 0 dc 0 sin(0 1m 2e9)
rsource emf rfin 50
rload rfout 0 50

xdut rfin rfout gain_hi ibias vdd vss vsso cavrin

* Each run starts from the operating point and keeps the 41 cycles after 800 ns. A large
* tone shifts the gate, cascode and buffer biases, which settle with time constants of
* up to about 250 ns, and a 150 ns start read the high range 0.2 dB low at -12 dBm.
*
* The powers stop at -12 dBm, where the pw2nd diodes of the two pairs see at most 0.08 V
* of forward bias at tt. Past 0.1 V (fc times php) ngspice adds the bottom junction's
* constant to their sidewall charge, the charge steps by about 0.2 fC a diode, and the
* transient stops with a time step too small.
.control
set num_threads=1
set powers = ( -40 -30 -24 -20 -18 -17 -16 -15 -14 -13 -12 )
let startup = 800e-9
let stop = startup + 41 / 2e9
save v(emf) v(rfout)
echo "range power_dbm file" > linearity.txt

* high range
foreach power $powers
  let amplitude = 2 * sqrt(2 * 50 * 1e-3 * 10 ^ ($power / 10))
  alter @vsource[sin] = [ 0 $&amplitude 2e9 ]
  tran 10p $&stop $&startup 10p
  wrdata linearity_hi_{$power}.txt v(emf) v(rfout)
  echo "hi $power linearity_hi_{$power}.txt" >> linearity.txt
end

* low range
alter vgain dc = 0
foreach power $powers
  let amplitude = 2 * sqrt(2 * 50 * 1e-3 * 10 ^ ($power / 10))
  alter @vsource[sin] = [ 0 $&amplitude 2e9 ]
  tran 10p $&stop $&startup 10p
  wrdata linearity_lo_{$power}.txt v(emf) v(rfout)
  echo "lo $power linearity_lo_{$power}.txt" >> linearity.txt
end
.endc
.end
