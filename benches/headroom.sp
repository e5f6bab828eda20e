CAVRIN headroom of the signal path in both ranges, from the schematic's operating points
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice

* package: VDD through 0.2 ohm and 1 nH, VSS through 0.05 ohm and lvss, with the
* ports and the supply and bias sources at board ground (node 0)
.param lvss=0.25n
vsupply supply 0 {vdd}
rpackage supply package 0.2
lpackage package vdd 1n
rground vss ground 0.05
lground ground 0 {lvss}

* the buffer's own ground pin VSSO, 0.05 ohm and lvsso
.param lvsso=0.25n
rgroundo vsso groundo 0.05
lgroundo groundo 0 {lvsso}
ibias 0 ibias 100u
rbias ibias 0 1meg
vgain gain 0 {vdd}
rgain gain gain_hi 1k
rport1 rfin 0 50
rport2 rfout 0 50

xdut rfin rfout gain_hi ibias vdd vss vsso cavrin

* Vds - Vdsat of each device in volts, read from the schematic only (make headroom runs
* it with --schematic), because an extracted block renumbers its devices
.control
set num_threads=1

* high range
op
let margin = abs(@m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m1_hi $&margin" > headroom.txt
let margin = abs(@m.xdut.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "m2_hi $&margin" >> headroom.txt
let margin = abs(@m.xdut.xcore.xlna.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xlna.xmp.msky130_fd_pr__pfet_01v8[vdsat])
echo "reuse_hi $&margin" >> headroom.txt
let margin = abs(@m.xdut.xbuf.xf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xf.msky130_fd_pr__nfet_01v8[vdsat])
echo "follower_hi $&margin" >> headroom.txt
let margin = abs(@m.xdut.xbuf.xs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xs.msky130_fd_pr__nfet_01v8[vdsat])
echo "sink_hi $&margin" >> headroom.txt
let out_v = v(xdut.out) - v(vss)
echo "out_hi $&out_v" >> headroom.txt

* pmos bias copies: vcas, the input replica, the loop and the buffer gate stack
let margin = abs(@m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[vdsat])
echo "copy_vcas $&margin" >> headroom.txt
let margin = abs(@m.xdut.xbias.xmpn.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpn.msky130_fd_pr__pfet_01v8[vdsat])
echo "copy_replica $&margin" >> headroom.txt
let margin = abs(@m.xdut.xbias.xmpa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpa.msky130_fd_pr__pfet_01v8[vdsat])
echo "copy_loop $&margin" >> headroom.txt
let margin = abs(@m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xbias.xmpb.msky130_fd_pr__pfet_01v8[vdsat])
echo "copy_buffer $&margin" >> headroom.txt

* operating point
let vcas_v = v(xdut.vcas) - v(vss)
let drain_v = v(xdut.d) - v(vss)
let m1_ma = 1e3 * @m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[id]
let loop_ua = 1e6 * abs(@m.xdut.xbias.xmpd.msky130_fd_pr__pfet_01v8[id])
echo "vcas_hi_v = $&vcas_v"
echo "drain_hi_v = $&drain_v"
echo "m1_hi_ma = $&m1_ma"
echo "loop_ua = $&loop_ua"

* low range
alter vgain dc = 0
op
let margin = abs(@m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xlna.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m1_lo $&margin" >> headroom.txt
let margin = abs(@m.xdut.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xlna.xm2.msky130_fd_pr__nfet_01v8[vdsat])
echo "m2_lo $&margin" >> headroom.txt
let margin = abs(@m.xdut.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xlna.xm3.msky130_fd_pr__nfet_01v8[vdsat])
echo "m3_lo $&margin" >> headroom.txt
let margin = abs(@m.xdut.xcore.xlna.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xlna.xmp.msky130_fd_pr__pfet_01v8[vdsat])
echo "reuse_lo $&margin" >> headroom.txt
let margin = abs(@m.xdut.xbuf.xf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xf.msky130_fd_pr__nfet_01v8[vdsat])
echo "follower_lo $&margin" >> headroom.txt
let margin = abs(@m.xdut.xbuf.xs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xs.msky130_fd_pr__nfet_01v8[vdsat])
echo "sink_lo $&margin" >> headroom.txt
let out_v = v(xdut.out) - v(vss)
echo "out_lo $&out_v" >> headroom.txt
.endc
.end
