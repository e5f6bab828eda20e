.subckt lna_core G OUT P F GATE3 PGATE PGRF NB HI HI_B VCAS VDD VSS

* input device
* 70 fingers of the 5 um bias diode, 5.1 mA and 64 mS at tt. each finger is its own nf=1 instance
* because the kit bins on total width. one w=350 nf=70 device falls in another bin than the 5 um
* diode and mirrors 12 % high at tt and 23 % low at ff_cold.
xm1_1 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_2 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_3 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_4 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_5 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_6 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_7 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_8 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_9 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_10 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_11 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_12 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_13 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_14 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_15 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_16 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_17 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_18 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_19 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_20 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_21 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_22 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_23 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_24 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_25 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_26 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_27 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_28 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_29 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_30 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_31 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_32 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_33 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_34 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_35 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_36 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_37 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_38 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_39 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_40 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_41 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_42 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_43 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_44 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_45 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_46 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_47 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_48 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_49 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_50 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_51 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_52 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_53 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_54 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_55 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_56 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_57 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_58 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_59 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_60 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_61 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_62 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_63 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_64 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_65 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_66 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_67 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_68 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_69 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
xm1_70 D G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29

* current reuse
* 34 units take 2.7 mA that rl has no headroom for, and their gm adds to m1 because the gate
* follows g through cc. l=0.2 holds the mirror within 8 % over vsd.
xmp_1 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_2 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_3 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_4 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_5 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_6 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_7 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_8 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_9 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_10 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_11 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_12 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_13 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_14 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_15 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_16 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_17 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_18 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_19 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_20 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_21 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_22 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_23 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_24 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_25 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_26 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_27 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_28 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_29 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_30 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_31 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_32 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_33 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29
xmp_34 D PGRF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=0.725 as=0.725 pd=5.29 ps=5.29

* reuse bias reference
* 100 uA copy of the bias diode, cascoded like m1 so the reuse current follows the m1 current over
* corners. without the cascode the drop across rl spread from 0.26 to 0.89 V.
xmpn PREFN NB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* at the main cascode density
xmpk PGATE VCAS PREFN VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* one unit of the reuse device, 1:34
xmpd PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* main cascode
* four 30 um units, 2.4 mA in the high range
xm2a OUT VCAS D VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm2b OUT VCAS D VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm2c OUT VCAS D VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm2d OUT VCAS D VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* steering cascode
* five units of the same cell, 5 of 9 (56 %) of the signal current to vdd in the low range
xm3a VDD GATE3 D VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm3b VDD GATE3 D VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm3c VDD GATE3 D VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm3d VDD GATE3 D VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xm3e VDD GATE3 D VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* range switch
* 12 ohm at ss_cold with p and f at vss
xsw P HI_B F VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48

* steering gate select
* minimum size, gate3 has its own decoupling in lna
xtgn GATE3 HI_B VCAS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgp GATE3 HI VCAS VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds m3 hard off in the high range
xpd GATE3 HI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
