.subckt rail_clamp VDD VSS GATE

* rc trigger, about 1.4 us at tt with the driver gate load and the drawn wiring (0.5 pF on trig).
* l is the length that magic extracts from the folded resistor
xrtrig VDD trig VSS sky130_fd_pr__res_high_po w=0.35 l=150.425
xctrig1 trig VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xctrig2 trig VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xctrig3 trig VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xctrig4 trig VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* driver
* the high-vt pmos keeps the supply-ramp lag and the 85 C leakage far below its threshold,
* and its width buys back the turn-on speed at ss and -40 C. its 1600 um are written as two
* instances, because the model bins stop at 1010 um of total width
xdrvp1 GATE trig VDD VDD sky130_fd_pr__pfet_01v8_hvt w=800 l=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xdrvp2 GATE trig VDD VDD sky130_fd_pr__pfet_01v8_hvt w=800 l=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xdrvn GATE trig VSS VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* clamp
* 6000 um holds the amplifier gate under its limit in a 2 kV zap at ss and 85 C, where
* 3000 um did not. one array of 300 fingers of 20 um, written as six instances because
* the kit's model bins stop at 1010 um of total width
xclamp1 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.1
xclamp2 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.1
xclamp3 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.1
xclamp4 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.1
xclamp5 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.1
xclamp6 VDD GATE VSS VSS sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=50 ad=145 as=150.8 pd=1014.5 ps=1055.1
.ends rail_clamp
