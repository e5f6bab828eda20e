.subckt esd_core_pair IO VDD VSS

* dp2: 14 p+ stripes of 0.65 x 8 um
xdp2 IO VDD sky130_fd_pr__diode_pd2nw_05v5 area=72.8 perim=242.2

* dn2: 7 n+ stripes of 0.65 x 8 um
xdn2 VSS IO sky130_fd_pr__diode_pw2nd_05v5 area=36.4 perim=121.1
.ends esd_core_pair
