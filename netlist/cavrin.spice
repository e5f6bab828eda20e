.subckt cavrin RFIN RFOUT GAIN_HI IBIAS VDD VSS VSSO

* protection
xpad RFIN VSS pad_model
xline RFIN core VSS line70

* drawn core
xcore RFIN core g d out p f gate3 pgate pgrf nbias hi hi_b vcas clampg vddp vssp vddc vssc
+ VDD VSS cavrin_core

* amplifier and buffer
xlna core g out p f gate3 pgate pgrf nbias vcas VDD VSS lna
xbuf out RFOUT nbias bbias VDD VSS VSSO outbuf
xbias IBIAS nbias vcas bbias VDD VSS bias
xrng GAIN_HI hi hi_b VDD VSS range_buf

* wire loads
* estimated from a floorplan with the core pair beside the Cin array and the
* buffer beside the lna output; they leave when the blocks are drawn
cwpad RFIN VSS 8f
cwcore core VSS 25f
cwout out VSS 15f
cwnbias nbias VSS 10f
cwvcas vcas VSS 8f
cwbbias bbias VSS 8f
cwhi hi VSS 5f
cwhib hi_b VSS 5f
cwrfout RFOUT VSS 10f
.ends
