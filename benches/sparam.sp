CAVRIN S-parameters in both ranges
.include ../netlist/cavrin.spice
.include ../netlist/lna.spice
.include ../netlist/line70.spice
.include ../netlist/pad_model.spice
.include ../netlist/esd_bus.spice

* supply through the package
vsupply supply 0 {vdd}
rpackage supply package 0.2
lpackage package vdd 1n

* reference current with its finite source impedance
ibias vdd ibias 100u
rbias vdd ibias 1meg

* range pin through its driver resistance
vgain gain 0 {vdd}
rgain gain gain_hi 1k

* the two ports are the only terminations of RFIN and RFOUT
vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

xdut rfin rfout gain_hi ibias vdd 0 cavrin

.control
set num_threads=1

* headroom of the signal path, vds - vdsat in volts
* high range
op
let headroom = abs(@m.xdut.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m1_hi $&headroom" > headroom.txt
let headroom = abs(@m.xdut.xlna.xcore.xm2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlna.xcore.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
echo "m2_hi $&headroom" >> headroom.txt
let headroom = abs(@m.xdut.xlna.xcore.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlna.xcore.xmp.msky130_fd_pr__pfet_01v8[vdsat])
echo "reuse_hi $&headroom" >> headroom.txt
let headroom = abs(@m.xdut.xbuf.xf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xf.msky130_fd_pr__nfet_01v8[vdsat])
echo "follower_hi $&headroom" >> headroom.txt
let headroom = abs(@m.xdut.xbuf.xs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xs.msky130_fd_pr__nfet_01v8[vdsat])
echo "sink_hi $&headroom" >> headroom.txt
sp lin 199 0.1e9 10e9
wrdata sparam_hi.txt s_1_1 s_2_1 s_1_2 s_2_2

* low range
alter vgain dc = 0
op
let headroom = abs(@m.xdut.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8[vdsat])
echo "m1_lo $&headroom" >> headroom.txt
let headroom = abs(@m.xdut.xlna.xcore.xm2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlna.xcore.xm2a.msky130_fd_pr__nfet_01v8[vdsat])
echo "m2_lo $&headroom" >> headroom.txt
let headroom = abs(@m.xdut.xlna.xcore.xm3a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xlna.xcore.xm3a.msky130_fd_pr__nfet_01v8[vdsat])
echo "m3_lo $&headroom" >> headroom.txt
let headroom = abs(@m.xdut.xlna.xcore.xmp.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xlna.xcore.xmp.msky130_fd_pr__pfet_01v8[vdsat])
echo "reuse_lo $&headroom" >> headroom.txt
let headroom = abs(@m.xdut.xbuf.xf.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xf.msky130_fd_pr__nfet_01v8[vdsat])
echo "follower_lo $&headroom" >> headroom.txt
let headroom = abs(@m.xdut.xbuf.xs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbuf.xs.msky130_fd_pr__nfet_01v8[vdsat])
echo "sink_lo $&headroom" >> headroom.txt
sp lin 199 0.1e9 10e9
wrdata sparam_lo.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
