.subckt outbuf IN OUT NBIAS BBIAS VDD VSS

* 1.8 pF against the 0.18 pF gate costs 0.8 dB and loads the lna output with 0.16 pF
xcin IN coupled sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 19 kohm, gate bias settles in 40 ns and the 2 GHz load stays negligible
xrb BBIAS coupled VSS sky130_fd_pr__res_high_po w=0.69 l=40

* 20 ohm gate stopper. Into the 50 ohm port the follower shows down to -7 ohm
* in series with its input from 2 to 10 GHz, and the stopper keeps that
* positive for any passive source. More would add noise for no gain.
xrg coupled gate sky130_fd_pr__res_generic_po w=4 l=1.65

* follower, 50 fingers of 5 um at 20 uA/um: 60 mS at 5 mA, gm/id near 12
* The fingers are one device at the bias diode's width with m and mult, because
* ngspice bins an nf device by its total width, which adds 12 % here.
* ad/as/pd/ps are half of a shared 0.29 um diffusion strip on each side.
xf VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=50 mult=50

* sink gate filter, 19 kohm and 3.6 pF (2.3 MHz) keep the output swing off the shared nbias
xrs NBIAS sink_gate VSS sky130_fd_pr__res_high_po w=0.69 l=40
xcs1 sink_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs2 sink_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* sink, 50 fingers of 5 um mirroring the 20 uA/um diode: 5 mA
xs source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=50 mult=50

* cout, eleven 30 um units: 20 pF, 4 ohm at 2 GHz against the 50 ohm port
xco1 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco2 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco3 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco4 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco5 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco6 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco7 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco8 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco9 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco10 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xco11 source OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
