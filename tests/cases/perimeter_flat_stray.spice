* a flat extraction with a diode on the gate, which belongs to no pair
.subckt cavrin_core PAD CORE G VDDP VSSP VDDC VSSC VDD VSS
D0 PAD VDDP sky130_fd_pr__diode_pd2nw_05v5 pj=101 area=20
D2 VSSP PAD sky130_fd_pr__diode_pw2nd_05v5 pj=101 area=30
D3 CORE VDDC sky130_fd_pr__diode_pd2nw_05v5 pj=40 area=10
D4 VSSC CORE sky130_fd_pr__diode_pw2nd_05v5 pj=40 area=5
D9 VSS G sky130_fd_pr__diode_pw2nd_05v5 pj=10 area=1
.ends
