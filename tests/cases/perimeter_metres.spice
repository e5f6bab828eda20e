* extracted without the kit's scale: area in m^2, perimeter in m
.subckt esd_pad_pair IO VDD VSS
D0 IO VDD sky130_fd_pr__diode_pd2nw_05v5 area=1.248e-10 pj=3.996e-4
D1 VSS IO sky130_fd_pr__diode_pw2nd_05v5 area=5.72e-11 pj=1.864e-4
.ends
.subckt esd_core_pair IO VDD VSS
D0 IO VDD sky130_fd_pr__diode_pd2nw_05v5 area=7.28e-11 pj=2.331e-4
D1 VSS IO sky130_fd_pr__diode_pw2nd_05v5 area=3.64e-11 pj=1.172e-4
.ends
