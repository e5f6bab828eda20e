.subckt esd_core_pair IO VDD VSS

* dp2: 7 p+ stripes of 0.65 x 16 um
xdp2 IO VDD sky130_fd_pr__diode_pd2nw_05v5 area=72.8 perim=233.1

* dn2: 4 n+ stripes of 0.65 x 14 um
xdn2 VSS IO sky130_fd_pr__diode_pw2nd_05v5 area=36.4 perim=117.2
.ends esd_core_pair
