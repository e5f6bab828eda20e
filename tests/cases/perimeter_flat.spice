* a flat extraction of the core: the pad diodes touch pad, the core diodes core,
* each kind split in two stripes that add up
.subckt cavrin_core PAD CORE G VDDP VSSP VDDC VSSC VDD VSS
D0 PAD VDDP sky130_fd_pr__diode_pd2nw_05v5 pj=60 area=20
D1 PAD VDDP sky130_fd_pr__diode_pd2nw_05v5 pj=41 area=20
D2 VSSP PAD sky130_fd_pr__diode_pw2nd_05v5 pj=101 area=30
D3 CORE VDDC sky130_fd_pr__diode_pd2nw_05v5 pj=40 area=10
D4 VSSC CORE sky130_fd_pr__diode_pw2nd_05v5 pj=20 area=5
D5 VSSC CORE sky130_fd_pr__diode_pw2nd_05v5 pj=19 area=5
X0 G G VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
