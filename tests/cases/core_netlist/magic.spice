* a hand-made flat extraction: three equal fingers (one with its channel nets swapped),
* one finger of another width, a pmos, the four bus legs and a diode in Magic's pm units
.subckt cavrin_core PAD CORE G D VDDP VSSP VDDC VSSC VDD VSS
X0 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=1.4 ps=10.6 w=5 l=0.15
X1 VSS G D VSS sky130_fd_pr__nfet_01v8 ad=1.4 pd=10.6 as=0.7 ps=5.3 w=5 l=0.15
X2 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.15
X3 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=4 l=0.15
X4 VDD G D VDD sky130_fd_pr__pfet_01v8 ad=0.7 pd=5.3 as=0.7 ps=5.3 w=5 l=0.2
R0 VDDP VDD sky130_fd_pr__res_generic_m4 w=20 l=20
R1 VSS VSSP sky130_fd_pr__res_generic_m4 w=20 l=20
R2 VDDC VDD sky130_fd_pr__res_generic_m4 w=20 l=40
R3 VSSC VSS sky130_fd_pr__res_generic_m4 w=20 l=40
X9 VSSP PAD sky130_fd_pr__diode_pw2nd_05v5 perim=1.863e+08 area=5.72e+13
C0 G VSS 1.5f
C1 D VSS 2f
C2 m4_0_19000# VSSP 1.61017f $ **FLOATING
C3 G VSSP 0.5f $ **FLOATING
C4 m4_46300_2600# VDD 2.6f
.ends
