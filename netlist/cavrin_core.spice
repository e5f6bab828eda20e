.subckt cavrin_core PAD CORE G D OUT P F GATE3 PGATE PGRF NB HI HI_B VCAS CLAMPG
+ VDDP VSSP VDDC VSSC VDD VSS

* protection
xesdp PAD VDDP VSSP esd_pad_pair
xesdc CORE VDDC VSSC esd_core_pair
xclamp VDD VSS CLAMPG rail_clamp

* amplifier core devices
xlna G D OUT P F GATE3 PGATE PGRF NB HI HI_B VCAS VDD VSS lna_core

* rail bus legs
* one metal4 resistor from each pair's rail to the clamp, w and l as drawn. r= carries the
* leg's total from the drawn core (build/extract/legs.txt, made by scripts/leg_totals.tcl):
* contacts, vias and bus at the kit's high-end values, the clamp's own rail down to its
* fingers, and 1.2 ohm of diode on-resistance, which the kit's ESD diode cells put in series
* with each diode and its plain diode models lack
rvddp VDDP VDD sky130_fd_pr__res_generic_m4 w=46.01 l=4 r=2.35
rvssp VSSP VSS sky130_fd_pr__res_generic_m4 w=30 l=80 r=2.97
rvddc VDDC VDD sky130_fd_pr__res_generic_m4 w=26.81 l=4 r=3.03
rvssc VSSC VSS sky130_fd_pr__res_generic_m4 w=30 l=80 r=3.56
.ends cavrin_core
