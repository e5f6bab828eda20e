.subckt lna_core G D OUT P F GATE3 PGATE PGRF NB HI HI_B VCAS VDD VSS

* input device
* 100 fingers of the 5 um bias diode, sized for the noise figure of the drawn core at ff and
* 85 c. one 5 um device with m and mult because the kit bins on total width and one wide nf
* device would leave the bias diode's bin. mult scales the mismatch draw as for separate
* fingers. junctions are the drawn 0.33 um strips shared between fingers.
xm1 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33 m=100 mult=100

* current reuse
* 52 units, scaled with m1 at the same current a unit. they take the current that rl has no
* headroom for, and their gm adds to m1 because the gate follows g through cc. l=0.2 holds the
* mirror within 8 % over vsd.
xmp D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29 m=52 mult=52

* reuse bias reference
* 100 uA copy of the bias diode, cascoded like m1 so the reuse current follows the m1 current over
* corners. without the cascode the drop across rl spread from 0.26 to 0.89 V.
xmpn PREFN NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=1.55 pd=5.33 ps=10.62
* at the main cascode density
xmpk PGATE VCAS PREFN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.55 as=0.825 pd=10.62 ps=5.33
* one unit of the reuse device, 1:52
xmpd PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* main cascode
* 24 fingers of 5 um, 2.4 mA in the high range. drawn as four units of six fingers interleaved with
* the steering units in one diffusion row.
xm2 OUT VCAS D VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33 m=24 mult=24

* steering cascode
* 30 fingers of the same unit, 5 of 9 (56 %) of the signal current to vdd in the low range
xm3 VDD GATE3 D VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33 m=30 mult=30

* range switch
* 12 ohm at ss_cold with p and f at vss, ten fingers of 5 um
xsw P HI_B F VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.825 as=0.825 pd=5.33 ps=5.33 m=10 mult=10

* steering gate select
* minimum size, gate3 has its own decoupling in lna
xtgn GATE3 HI_B VCAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.165 as=0.31 pd=1.33 ps=2.62
xtgp GATE3 HI VCAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds m3 hard off in the high range
xpd GATE3 HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.165 as=0.31 pd=1.33 ps=2.62

.ends
