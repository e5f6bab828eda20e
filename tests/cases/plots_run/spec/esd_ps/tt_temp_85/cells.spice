* The cells of bench esd_ps
* cavrin_core, extracted by the project
* cavrin_core
.subckt cavrin_core PAD VDD VSS
.ends
