CAVRIN output buffer noise at 2 GHz, fed from the amplifier's output impedance of each range
.include model.inc
.include wires_buffer_noise.inc
.include terminations_buffer.inc

vsupply vdd 0 {vdd}

* one buffer with its own bias for each range
ibias_hi vdd ibias_hi 100u
rbias_hi vdd ibias_hi 1meg
xbias_hi ibias_hi nbias_hi vcas_hi bbias_hi vdd 0 bias
xbuf_hi in_hi rfout_hi nbias_hi bbias_hi vdd 0 0 outbuf
ibias_lo vdd ibias_lo 100u
rbias_lo vdd ibias_lo 1meg
xbias_lo ibias_lo nbias_lo vcas_lo bbias_lo vdd 0 bias
xbuf_lo in_lo rfout_lo nbias_lo bbias_lo vdd 0 0 outbuf

* source impedances, their resistance at 290 K
vsource_hi source_hi 0 dc 0 ac 1
rsource_hi source_hi source_hi_l {source_hi_r} temp=-10.15
lsource_hi source_hi_l source_hi_c {source_hi_l}
csource_hi source_hi_c in_hi {source_hi_c}
vsource_lo source_lo 0 dc 0 ac 1
rsource_lo source_lo source_lo_l {source_lo_r} temp=-10.15
lsource_lo source_lo_l source_lo_c {source_lo_l}
csource_lo source_lo_c in_lo {source_lo_c}

* the source's capacitor leaves the input without a dc path
rdc_hi in_hi 0 1g noisy=0
rdc_lo in_lo 0 1g noisy=0

rload_hi rfout_hi 0 50 noisy=0
rload_lo rfout_lo 0 50 noisy=0

.control
set num_threads=1
noise v(rfout_hi) vsource_hi lin 1 2e9 2e9
wrdata buffer_hi_noise.txt inoise_spectrum
noise v(rfout_lo) vsource_lo lin 1 2e9 2e9
wrdata buffer_lo_noise.txt inoise_spectrum
.endc
.end
