* hand-made case for tests/leg_totals.test: the four leg resistors
.subckt cavrin_core PAD CORE VDDP VSSP VDDC VSSC VDD VSS
R0 VDDP VDD sky130_fd_pr__res_generic_m4 w=20 l=10
R1 VSS VSSP sky130_fd_pr__res_generic_m4 w=10 l=10
R2 VDDC VDD sky130_fd_pr__res_generic_m4 w=20 l=40
R3 VSSC VSS sky130_fd_pr__res_generic_m4 w=20 l=20
.ends
