.subckt outbuf IN OUT NBIAS BBIAS VDD VSS VSSO

* 1.8 pF against the 0.18 pF gate costs 0.8 dB and loads the lna output with 0.16 pF
xcin IN coupled sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 19 kohm, gate bias settles in 40 ns and the 2 GHz load stays negligible
xrb BBIAS coupled VSS sky130_fd_pr__res_high_po w=0.69 l=40

* 100 ohm gate stopper. 20 ohm was enough against the follower's negative input
* resistance; 100 ohm also makes the output impedance rise above the band and
* rolls the buffer off there, which keeps mu above 1 near 3.5 and 6 GHz with
* 0.5 nH on both ground pins for 0.2 dB at 2 GHz.
xrg coupled gate sky130_fd_pr__res_generic_po w=4 l=8.25

* follower, 50 fingers of 5 um at 20 uA/um: 60 mS at 5 mA, gm/id near 12
* The fingers are one device at the bias diode's width with m and mult, because
* ngspice bins an nf device by its total width, which adds 12 % here.
* ad/as/pd/ps are half of a shared 0.29 um diffusion strip on each side.
xf VDD gate source VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=50 mult=50

* sink gate filter, 19 kohm and 3.6 pF (2.3 MHz) keep the output swing off the shared nbias
* The capacitors sit on VSSO with the sink's source, so the sink's gate follows its own ground.
xrs NBIAS sink_gate VSS sky130_fd_pr__res_high_po w=0.69 l=40
xcs1 sink_gate VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcs2 sink_gate VSSO sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* sink, 50 fingers of 5 um mirroring the 20 uA/um diode: 5 mA
* The body is the substrate (VSS), the source the buffer's own ground pin.
xs source sink_gate VSSO VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=50 mult=50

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

* output return
* 40 pF from VDD to VSSO give the follower's signal current a path back through
* the buffer's own ground pin, so that only about half of it crosses the VSS
* package under M1. 2 ohm damps the series resonance of the capacitor with the
* VSSO bond, which falls from 2.5 to 1.1 GHz as the bond goes from 0.1 to 0.5 nH;
* undamped it moved S11 at 2 GHz from -21 to -9 dB at ff, res high, -40 C, 1.98 V.
xrcd VDD return sky130_fd_pr__res_generic_po w=40 l=1.65
xcd1 return VSSO sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xcd2 return VSSO sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* mim bottom plates
* The kit's MIM model has no bottom-plate capacitance, so the met3 plate to
* substrate is estimated here at 14 aF/um2 of plate area, as in lna.
cbpcin coupled VSS 13f
cbpcs sink_gate VSS 25f
cbpcd VSSO VSS 280f
cbpco OUT VSS 139f
.ends
