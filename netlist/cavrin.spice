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
* routes to the Cin site that layout/cavrin_core.tcl prints: 10 um of 3 um metal3 from the
* core pair's io bar and 7.5 um of 1 um metal2 to g, 1.44 and 0.87 fF at the kit's high-end
* area and fringe values, doubled for the neighbours and rounded up
cwcore core VSS 3f
cwg g VSS 2f
cwout out VSS 15f
cwnbias nbias VSS 10f
cwvcas vcas VSS 8f
cwbbias bbias VSS 8f
cwhi hi VSS 5f
cwhib hi_b VSS 5f
cwrfout RFOUT VSS 10f
.ends
