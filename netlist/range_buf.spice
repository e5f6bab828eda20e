.subckt range_buf GAIN_HI HI HI_B VDD VSS

* first inverter
* 2:1 for balanced edges, drives the range switch gate (about 0.1 pF)
xp1 HI_B GAIN_HI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1 HI_B GAIN_HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second inverter
* same size, drives only the steering gate switches
xp2 HI HI_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 HI HI_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
