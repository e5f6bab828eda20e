.subckt bias IBIAS NBIAS VCAS BBIAS VDD VSS

* reference diode
* 100 uA into 5 um, 20 uA/um
xmd IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 200 ohm and 5 pF keep rf from the mirror outputs off the diode, no dc flows
xrnb IBIAS NBIAS VSS sky130_fd_pr__res_high_po w=2.85 l=0.5
xcnb NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* pmos reference
* 100 uA copy of the diode
xmn1 PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* l=0.2 holds the mirror within 8 % over vsd. 40 um keeps vsg low, so that at 1.98 V and at
* 1.62 V the cascode copy stays out of triode and vcas no longer follows the supply; at 10 um
* the low range read 3.11 dB at ss, -40 c and 1.98 V
xmpd PREF PREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* cascode bias
* 87 uA at tt
xmpc VCAS PREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* main cascode replica, 8 um to share its model bin
xmrc VCAS VCAS VSRC VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4.7 kohm puts the input device drain at 0.35 V at tt and 0.26 V at ss_cold
xrsc VSRC VSS VSS sky130_fd_pr__res_high_po w=1 l=13.28

* buffer gate bias
* the stack needs 1.72 V at tt and 1.86 V at ss_cold, more than vdd leaves this source, which then runs in
* triode. bbias sits 0.02 to 0.4 V under vdd and the stack carries 11 to 100 uA over the corners.
xmpb BSTACK PREF VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* follower replica
xmfr BSTACK BSTACK BMID VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* sink replica
xmsr BMID BMID VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2 pF and 2 kohm filter the stack noise
xcbs BSTACK VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xrbb BSTACK BBIAS VSS sky130_fd_pr__res_high_po w=1 l=5

.ends
