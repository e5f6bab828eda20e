* both pairs at their limits, in the forms a schematic and an extraction write
.subckt esd_pad_pair IO VDD VSS
xdp1 IO VDD sky130_fd_pr__diode_pd2nw_05v5 area=30 perim=100
XDN1 VSS IO sky130_fd_pr__diode_pw2nd_05v5
+ area = 20 pj = 100u
.ends esd_pad_pair

.subckt esd_core_pair IO VDD VSS
xdp2 IO VDD sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=40 ; drawn as one stripe
xdn2a VSS IO sky130_fd_pr__diode_pw2nd_05v5 area=5 pj=20
xdn2b VSS IO sky130_fd_pr__diode_pw2nd_05v5 area=5 pj=20
.ends esd_core_pair
