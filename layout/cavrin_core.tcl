# the drawn core: the clamp in the middle, the pad pair above its left end and the core
# pair above its right end, lna_core above the clamp with its gate end beside the core
# pair; each pair reaches the clamp's rails through one metal4 leg with the kit's
# metal-resistor marker over it
crashbackups stop
drc off
snap internal
file mkdir build/gds build/mag
addpath build/mag
set cell cavrin_core

# a saved copy in build/mag would be loaded and placed on again, and a script error
# must leave no stale GDS
file delete -force build/mag/$cell.mag build/gds/$cell.gds

# port rectangles of a child in its own coordinates, in um
proc child_port {child name} {
    load $child
    if {[catch {goto $name}]} {
        error "$child has no port $name"
    }
    lmap value [box values] {expr {$value * 0.005}}
}

proc child_size {child} {
    load $child
    select top cell
    lassign [box values] x0 y0 x1 y1
    list [expr {$x0 * 0.005}] [expr {$y0 * 0.005}] [expr {$x1 * 0.005}] [expr {$y1 * 0.005}]
}

# a child rectangle placed at (x, y) with orientation none, h (mirrored in x), v (in y)
# or 180 (both)
proc placed {rect x y orientation} {
    lassign $rect x0 y0 x1 y1
    switch $orientation {
        h {list [expr {$x - $x1}] [expr {$y + $y0}] [expr {$x - $x0}] [expr {$y + $y1}]}
        v {list [expr {$x + $x0}] [expr {$y - $y1}] [expr {$x + $x1}] [expr {$y - $y0}]}
        180 {list [expr {$x - $x1}] [expr {$y - $y1}] [expr {$x - $x0}] [expr {$y - $y0}]}
        default {list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]}
    }
}

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

set index 0
proc port_at {name layer rect} {
    global index
    rect $layer {*}$rect
    label $name c $layer
    port make [incr index]
}

# piece geometry
set clamp_size [child_size rail_clamp]
set clamp_width [lindex $clamp_size 2]
set clamp_height [lindex $clamp_size 3]
set clamp_vdd [child_port rail_clamp VDD]
set clamp_vss [child_port rail_clamp VSS]
set clamp_gate [child_port rail_clamp GATE]
set rail_top [lindex $clamp_vss 3]
set pad_size [child_size esd_pad_pair]
set core_size [child_size esd_core_pair]
foreach pair {esd_pad_pair esd_core_pair} {
    foreach port {IO VDD VSS} {
        set ports($pair,$port) [child_port $pair $port]
    }
}
set lna_ports {G D OUT P F GATE3 PGATE PGRF NB HI HI_B VCAS VDD VSS}
foreach port $lna_ports {
    set ports(lna_core,$port) [child_port lna_core $port]
}
set lna_size [child_size lna_core]

load $cell
set gap 6.0
set side 2.0
set strip 30.0
set pair_y [expr {$clamp_height + $gap}]

# placement: the pad pair mirrored so that its VSS port lies beyond the clamp's left end,
# the core pair as drawn so that its VSS port lies beyond the right end, lna_core turned
# by 180 degrees so that its gate end faces the core pair and its VDD rail the clamp's
set pad_x [expr {[lindex $ports(esd_pad_pair,VSS) 0] - $side}]
set core_x [expr {$clamp_width + $side - [lindex $ports(esd_core_pair,VSS) 0]}]
set lna_gap 4.0
set lna_x [expr {$core_x + [lindex $core_size 0] - $lna_gap + [lindex $lna_size 0]}]
set lna_y [expr {$pair_y + [lindex $lna_size 3]}]
getcell rail_clamp child 0 0 parent 0um 0um
getcell esd_pad_pair h child 0 0 parent ${pad_x}um ${pair_y}um
getcell esd_core_pair child 0 0 parent ${core_x}um ${pair_y}um
getcell lna_core 180 child 0 0 parent ${lna_x}um ${lna_y}um

set pad_vdd [placed $ports(esd_pad_pair,VDD) $pad_x $pair_y h]
set pad_vss [placed $ports(esd_pad_pair,VSS) $pad_x $pair_y h]
set pad_io [placed $ports(esd_pad_pair,IO) $pad_x $pair_y h]
set core_vdd [placed $ports(esd_core_pair,VDD) $core_x $pair_y none]
set core_vss [placed $ports(esd_core_pair,VSS) $core_x $pair_y none]
set core_io [placed $ports(esd_core_pair,IO) $core_x $pair_y none]

# vdd legs: a stub from each pair's VDD plate down onto the clamp's VDD rail, inside the
# clamp's width, with the marker across all of it but a micrometre at each end
set vddp_x0 0.0
set vddp_x1 [lindex $pad_vdd 2]
set vddc_x0 [lindex $core_vdd 0]
set vddc_x1 $clamp_width
foreach {x0 x1} [list $vddp_x0 $vddp_x1 $vddc_x0 $vddc_x1] {
    rect m4 $x0 $clamp_height $x1 $pair_y
    rect rm4 $x0 [expr {$clamp_height + 1.0}] $x1 [expr {$pair_y - 1.0}]
}

# vss legs: a strip beside each end of the clamp from the pair's VSS plate down to the
# clamp's VSS rail, marked from above the rail to a micrometre under the pair
set vssp_x1 [expr {-$side}]
set vssp_x0 [expr {$vssp_x1 - $strip}]
set vssc_x0 [expr {$clamp_width + $side}]
set vssc_x1 [expr {$vssc_x0 + $strip}]
rect m4 {*}[lrange $pad_vss 0 1] [lindex $pad_vss 2] $clamp_height
rect m4 [lindex $core_vss 0] $clamp_height {*}[lrange $core_vss 2 3]
foreach {x0 x1 join0 join1} [list $vssp_x0 $vssp_x1 $vssp_x1 0.0 $vssc_x0 $vssc_x1 $clamp_width $vssc_x0] {
    rect m4 $x0 0 $x1 [expr {$clamp_height + 0.5}]
    rect m4 $join0 0 $join1 $rail_top
    rect rm4 $x0 [expr {$rail_top + 1.0}] $x1 [expr {$clamp_height - 1.0}]
}

# lna_core's VDD rail joins the clamp's across the gap; its VSS rail reaches the clamp's
# VSS rail through a metal5 strap over the clamp, kept over lna_core's VDD rail so that
# no signal line of lna_core lies under it
set lna_vss [placed $ports(lna_core,VSS) $lna_x $lna_y 180]
set lna_vdd [placed $ports(lna_core,VDD) $lna_x $lna_y 180]
rect m4 [lindex $lna_vdd 0] $clamp_height [lindex $lna_vdd 2] [lindex $lna_vdd 1]
set strap_x0 [expr {[lindex $lna_vdd 0] + 2.0}]
set strap_x1 [expr {[lindex $lna_vdd 2] - 2.0}]
rect m5 $strap_x0 0.5 $strap_x1 [expr {[lindex $lna_vss 3] - 0.5}]
rect via4 [expr {$strap_x0 + 0.5}] [expr {[lindex $lna_vss 1] + 1.0}] [expr {$strap_x1 - 0.5}] [expr {[lindex $lna_vss 3] - 1.0}]
rect via4 [expr {$strap_x0 + 0.5}] 1.0 [expr {$strap_x1 - 0.5}] [expr {$rail_top - 1.0}]

# metal5 shunts over the clamp's rails from each leg's landing to the finger array, which
# the leg totals count with the rail's metal4: the pad pair's legs land a clamp's width
# of trigger capacitors away from the array
set array_left 84.0
set array_right [expr {$clamp_width - 42.0}]
foreach {x0 x1 y0 y1} [list $vssp_x0 [expr {$array_left + 20.0}] 0.0 $rail_top \
        [expr {$array_right - 20.0}] $vssc_x1 0.0 $rail_top \
        0.0 [expr {$array_left + 20.0}] [lindex $clamp_vdd 1] [lindex $clamp_vdd 3]] {
    rect m5 $x0 [expr {$y0 + 0.5}] $x1 [expr {$y1 - 0.5}]
    rect via4 [expr {$x0 + 0.5}] [expr {$y0 + 1.0}] [expr {$x1 - 0.5}] [expr {$y1 - 1.0}]
}

# Cin stays in the schematic: its 100 um plate is to sit above the gap between the core
# pair and lna_core's gate end, and the routes to it are printed for the wire loads in
# netlist/cavrin.spice
set lna_g [placed $ports(lna_core,G) $lna_x $lna_y 180]
set cin_y [expr {max([lindex $core_io 3], $lna_y) + 2.0}]
set core_route [expr {$cin_y - [lindex $core_io 3]}]
set gate_route [expr {$cin_y - [lindex $lna_g 3] + $lna_gap / 2.0}]
puts [format "route from the core pair's IO bar to the Cin site %.1f um, from the site to g %.1f um" $core_route $gate_route]

# ports, in the order of the subcircuit
set pad_label [list [expr {[lindex $pad_io 0] + 20.0}] [lindex $pad_io 1] [expr {[lindex $pad_io 0] + 22.0}] [lindex $pad_io 3]]
set core_label [list [expr {[lindex $core_io 0] + 10.0}] [lindex $core_io 1] [expr {[lindex $core_io 0] + 12.0}] [lindex $core_io 3]]
port_at PAD m4 $pad_label
port_at CORE m4 $core_label
foreach {port layer} {G m2 D m3 OUT m2 P m2 F m2 GATE3 m3 PGATE m2 PGRF m2 NB m2 HI m3 HI_B m3 VCAS m3} {
    port_at $port $layer [placed $ports(lna_core,$port) $lna_x $lna_y 180]
}
port_at CLAMPG m3 $clamp_gate
port_at VDDP m4 [list [expr {$vddp_x1 - 4.0}] [expr {$pair_y - 1.0}] $vddp_x1 $pair_y]
port_at VSSP m4 [list $vssp_x0 [expr {$clamp_height - 1.0}] [expr {$vssp_x0 + 4.0}] $clamp_height]
port_at VDDC m4 [list $vddc_x0 [expr {$pair_y - 1.0}] [expr {$vddc_x0 + 4.0}] $pair_y]
port_at VSSC m4 [list [expr {$vssc_x1 - 4.0}] [expr {$clamp_height - 1.0}] $vssc_x1 $clamp_height]
port_at VDD m4 [list 40.0 [expr {$clamp_height - 4.0}] 44.0 $clamp_height]
port_at VSS m4 [list 40.0 0.0 44.0 4.0]

select top cell
puts "$cell: [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
set root [pwd]
cd build/mag
save $cell
cd $root
gds write build/gds/$cell
quit -noprompt
