.subckt cavrin_core PAD CORE G D OUT P F GATE3 PGATE PGRF NB HI HI_B VCAS CLAMPG
+ VDDP VSSP VDDC VSSC VDD VSS

* protection
xesdp PAD VDDP VSSP esd_pad_pair
xesdc CORE VDDC VSSC esd_core_pair
xclamp VDD VSS CLAMPG rail_clamp

* amplifier core devices
xlna G D OUT P F GATE3 PGATE PGRF NB HI HI_B VCAS VDD VSS lna_core

* rail bus legs
* one metal4 resistor from each pair's rail to the clamp. r= carries the leg's planned total
* (contacts, vias and bus at the kit's high-end values, and the diode's on-resistance) until
* the drawn core gives its own: the kit's ESD diode subcircuits put 1.11 ohm in series with
* each diode, which the plain diode models lack
rvddp VDDP VDD sky130_fd_pr__res_generic_m4 w=35.51 l=4 r=2.48
rvssp VSSP VSS sky130_fd_pr__res_generic_m4 w=30 l=80 r=2.71
rvddc VDDC VDD sky130_fd_pr__res_generic_m4 w=20.51 l=4 r=3.45
rvssc VSSC VSS sky130_fd_pr__res_generic_m4 w=30 l=80 r=3.79
.ends cavrin_core
