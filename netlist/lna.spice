.subckt lna IN G OUT P F GATE3 PGATE PGRF NBIAS VCAS VDD VSS

* input coupling
* 20 pF, 16 ohm at 0.5 GHz. c1 is the met3 bottom plate, so its 0.14 pF to substrate lands on the core node.
xcin GM IN sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* 5 kohm, F - 1 near 0.01
xrdc IN VSS VSS sky130_fd_pr__res_high_po w=1 l=14.2

* gate bias
* 3.3 kohm, F - 1 near 0.015, 130 ns with cin, cf1 and cc
xrb NBIAS GM VSS sky130_fd_pr__res_high_po w=1 l=8.98
* 5 pF shorts the diode noise that rb would carry to the gate
xcnb NBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* load
* two 475 ohm halves, 238 ohm with 0.76 V across at tt. with the current rising at 85 C,
* 250 ohm left the output at 0.67 V at ss, res high, 85 C, 1.62 V
xrl1 VDD OUT VSS sky130_fd_pr__res_high_po w=5.73 l=7.1
xrl2 VDD OUT VSS sky130_fd_pr__res_high_po w=5.73 l=7.1

* feedback
* cf1 and cf2 both block dc, so the network and the range switch sit at vss. at the gate dc level
* the switch saw only 0.75 V of drive at ss_cold and stayed off.
* 15 and 10 pF with the bottom plates on fgate and out, because below 10 pF mu drops under 1
* near 0.1 GHz. cf2's bottom plate loads out, where 50 fF costs 0.4 dB of S11 at ff, res high,
* 85 C, so cf2 is the smaller one
xcf1 GM FGATE sky130_fd_pr__cap_mim_m3_1 w=86.5 l=86.5
xcf2 F OUT sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* 2 kohm, F - 1 near 0.025. at 5 kohm the gate bias rings for over 1 us after a range change.
xrfb FGATE VSS VSS sky130_fd_pr__res_high_po w=1 l=4.98
* about 410 ohm. with the drawn core's capacitance at d and g, 500 ohm left the input
* resistance seen through the line at 37 ohm at 2 GHz and the worst S11 at -8.1 dB. with the
* constant-gm bias the loop gain no longer rises at res high, and 422 ohm read -7.8 dB at ff,
* res high, 85 C, 1.62 V; 400 ohm costs noise figure at ff, res low, 85 C
xrf FGATE F VSS sky130_fd_pr__res_high_po w=2.85 l=2.35
* 20 fF across rf lowers the input resistance near 3 GHz at ss and 85 C, where the output
* pole lifts it; 9 fF left the worst S11 of the drawn core at -7.8 dB there
xcx FGATE F sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* about 160 ohm, 115 ohm with rf and the switch; centres the low range over the grid and
* mismatch. at 150 ohm 7 of 30 mismatch samples read under -3 dB at ff, res low, 85 C, 1.62 V
xrp FGATE P VSS sky130_fd_pr__res_high_po w=5.73 l=1.55

* input gate resistance
* the kit's MOS model has no gate resistor and the extraction is capacitance only, so the
* drawn M1 gate is estimated here at the high-end poly and contact values: 100 fingers of
* 5/0.15 um fed at both ends, rsh w / (12 l) + (neck + licon + mcon) / 2 = 148.7 + 142.5 ohm
* a finger, 2.9 ohm in parallel, and 1.2 ohm of metal1 and metal2 bars
rgate GM G 4.1

* reuse gate
* 4 pF from g, bottom plate on pgrf
xcc GM PGRF sky130_fd_pr__cap_mim_m3_1 w=45 l=45
* 5 kohm, 20 ns with cc
xrbp PGATE PGRF VSS sky130_fd_pr__res_high_po w=1 l=14.2

* bias decoupling
* 10 pF keeps the cascode gate quiet up to 10 GHz
xcvcas VCAS VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
* 2 pF each
xcg3 GATE3 VSS sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xcpg VDD PGATE sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* supply decoupling
* 20 pF
xcvdd VDD VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* 1 nH of package rings with the decoupling near 1.1 GHz. the 7 ohm, 20 pF branch takes the supply
* impedance peak from 61 to 14 ohm.
xrdamp1 VDD DAMP VSS sky130_fd_pr__res_high_po w=40 l=0.5
xrdamp2 VDD DAMP VSS sky130_fd_pr__res_high_po w=40 l=0.5
xcdamp DAMP VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* mim bottom plates
* The kit's MIM model has no bottom-plate capacitance and lna is never drawn, so the
* met3 plate to substrate is estimated here at 14 aF/um2 of plate area.
cbpcin IN VSS 140f
cbpcf1 FGATE VSS 105f
cbpcf2 OUT VSS 70f
cbpcc PGRF VSS 28f

.ends
