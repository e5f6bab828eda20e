.subckt rail_clamp VDD VSS GATE

* rc trigger, about 1.4 us at tt with the driver gate load and the drawn wiring (0.5 pF on trig).
* l is the length that magic extracts from the folded resistor
xrtrig VDD trig VSS sky130_fd_pr__res_high_po w=0.35 l=150.425
xctrig1 trig VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xctrig2 trig VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xctrig3 trig VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xctrig4 trig VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* driver
* three inverters. the rc trigger lags the rail by up to 0.35 V at the end of a 10 us ramp
* (ff, res and cap high, 85 C, 1.98 V), which left a single 1600 um pmos partly on, so the
* first stage is small and only its hvt pmos sees that lag. the nmos of stage 1 and of the
* last stage, which conduct while powered, are low-vt, so that they hold their nodes through
* the low-supply part of a ramp at ss and -40 C
* stage 1: 60 um each, about 0.3 pF of load on the 32 pF trigger
xinv1p stage1 trig VDD VDD sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
xinv1n stage1 trig VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* stage 2: the 400 um nmos holds stage2 low at the zap edge against the last stage's gate
* coupling to the rail
xinv2p stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xinv2n stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=400 l=0.15 nf=40 ad=58 as=59.45 pd=411.6 ps=422.18
* last stage: the former single driver, its 1600 um pmos written as two instances
* because the model bins stop at 1010 um of total width
xdrvp1 GATE stage2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=800 l=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xdrvp2 GATE stage2 VDD VDD sky130_fd_pr__pfet_01v8_hvt w=800 l=0.15 nf=80 ad=116 as=118.9 pd=823.2 ps=843.8
xdrvn GATE stage2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06
* about 100 kohm (l as magic extracts the folded resistor) holds the clamp gate near VSS while the supply is too low for the driver
* to resolve. without it the gate floated up to 0.28 V with the drain overlap and fell back
* when the driver woke, which drew 10.6 uA at ss, res and cap high, -40 C, 1.98 V
xrbleed GATE VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100.83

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
