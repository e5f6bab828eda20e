.subckt esd_pad_pair IO VDD VSS

* dp1: 24 p+ stripes of 0.65 x 8 um in one n-well, interleaved with n+ tap stripes; half the
* stripe length of 16 um quarters the metal finger resistance at the same junction area
xdp1 IO VDD sky130_fd_pr__diode_pd2nw_05v5 area=124.8 perim=415.2

* dn1: 11 n+ stripes of 0.65 x 8 um in p-well, interleaved with p+ tap stripes
xdn1 VSS IO sky130_fd_pr__diode_pw2nd_05v5 area=57.2 perim=190.3
.ends esd_pad_pair
