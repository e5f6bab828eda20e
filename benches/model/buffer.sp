CAVRIN output buffer alone at 2 GHz into 50 ohm
.include model.inc
.include wires_buffer.inc

vsupply vdd 0 {vdd}
ibias vdd ibias 100u
rbias vdd ibias 1meg
xbias ibias nbias vcas bbias vdd 0 bias
xbuf in rfout nbias bbias vdd 0 0 outbuf

vsource source 0 dc 0 ac 1
rsource source in 50
rload rfout 0 50 noisy=0
iinject 0 rfout dc 0 ac 0

.control
set num_threads=1
ac lin 1 2e9 2e9
wrdata buffer_source.txt v(in) v(rfout) i(vsource)
wrdata buffer_supply.txt i(vsupply)

alter vsource acmag = 0
alter iinject acmag = 1
ac lin 1 2e9 2e9
wrdata buffer_inject.txt v(in) v(rfout) i(vsource)
.endc
.end
