.subckt cavrin RFIN RFOUT GAIN_HI IBIAS VDD VSS

* protection
xpad RFIN VSS pad_model
xesdp RFIN vddp vssp esd_pad_pair
xline RFIN core VSS line70
xesdc core vddc vssc esd_core_pair
xbus VDD VSS vddp vssp vddc vssc esd_bus
xclamp VDD VSS rail_clamp

* amplifier and buffer
xlna core out hi hi_b nbias vcas VDD VSS lna
xbuf out RFOUT nbias bbias VDD VSS outbuf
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
