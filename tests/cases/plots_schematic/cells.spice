* The cells of bench sparam
* cavrin_core
.subckt cavrin_core PAD VDD VSS
.ends
