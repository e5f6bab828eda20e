.subckt esd_pad_pair IO VDD VSS
xdp1 IO VDD sky130_fd_pr__diode_pd2nw_05v5 area=30 perim=1O0
xdn1 VSS IO sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=150
.ends esd_pad_pair
.subckt esd_core_pair IO VDD VSS
xdp2 IO VDD sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=80
xdn2 VSS IO sky130_fd_pr__diode_pw2nd_05v5 area=5 perim=80
.ends esd_core_pair
