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
* Each finger is its own device at the bias diode's width. ngspice bins an nf
* device by its total width unless wnflag is set, which adds 12 % here.
* ad/as/pd/ps are half of a shared 0.29 um diffusion strip on each side.
xf1 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf2 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf3 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf4 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf5 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf6 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf7 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf8 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf9 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf10 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf11 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf12 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf13 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf14 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf15 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf16 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf17 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf18 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf19 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf20 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf21 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf22 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf23 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf24 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf25 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf26 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf27 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf28 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf29 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf30 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf31 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf32 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf33 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf34 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf35 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf36 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf37 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf38 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf39 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf40 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf41 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf42 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf43 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf44 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf45 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf46 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf47 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf48 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf49 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xf50 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29

* sink gate filter, 19 kohm and 3.6 pF (2.3 MHz) keep the output swing off the shared nbias
xrs NBIAS sink_gate VSS sky130_fd_pr__res_high_po w=0.69 l=40
xcs1 sink_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs2 sink_gate VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* sink, 50 fingers of 5 um mirroring the 20 uA/um diode: 5 mA
xs1 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs2 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs3 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs4 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs5 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs6 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs7 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs8 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs9 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs10 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs11 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs12 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs13 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs14 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs15 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs16 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs17 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs18 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs19 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs20 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs21 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs22 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs23 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs24 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs25 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs26 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs27 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs28 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs29 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs30 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs31 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs32 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs33 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs34 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs35 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs36 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs37 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs38 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs39 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs40 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs41 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs42 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs43 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs44 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs45 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs46 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs47 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs48 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs49 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xs50 source sink_gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29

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
