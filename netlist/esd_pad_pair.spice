.subckt esd_pad_pair IO VDD VSS

* dp1: 12 p+ stripes of 0.65 x 16 um in one n-well, interleaved with n+ tap stripes
xdp1 IO VDD sky130_fd_pr__diode_pd2nw_05v5 area=124.8 perim=399.6

* dn1: 8 n+ stripes of 0.65 x 11 um in p-well, interleaved with p+ tap stripes
xdn1 VSS IO sky130_fd_pr__diode_pw2nd_05v5 area=57.2 perim=186.4
.ends esd_pad_pair
