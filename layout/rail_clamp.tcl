set cell rail_clamp

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0, $x1)}]um [expr {min($y0, $y1)}]um \
        [expr {max($x0, $x1)}]um [expr {max($y0, $y1)}]um
    paint $layer
}

# a cut region inset from its metal, so that both metals keep their enclosure
proc cuts {layer x0 y0 x1 y1 {inset 0.1}} {
    rect $layer [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
}

# metal1 up to metal3 on one pad
proc stack13 {x0 y0 x1 y1} {
    foreach layer {m1 m2 m3} {
        rect $layer $x0 $y0 $x1 $y1
    }
    cuts via1 $x0 $y0 $x1 $y1 0.05
    cuts via2 $x0 $y0 $x1 $y1 0.05
}

proc label_port {name index layer use x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port $name make $index
    port $name use $use
    port $name class inout
}

# Finger arrays from the kit's generator: strips at a 0.48 um pitch, even strips
# (the outer ones) are the source. Every strip gets a 0.26 um metal1 and a
# 0.28 um metal2 stripe joined by via1 along its length; the metal2 of the
# strips of one parity runs up to y_up, that of the other down to y_down, where
# the bands join them.
proc strap_strips {x y w nf up_parity y_up y_down} {
    set half [expr {$w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [expr {$x + ($k - $nf / 2.0) * 0.48}]
        rect m1 [expr {$xs - 0.13}] [expr {$y - $half}] [expr {$xs + 0.13}] [expr {$y + $half}]
        if {$k % 2 == $up_parity} {
            rect m2 [expr {$xs - 0.14}] [expr {$y - $half}] [expr {$xs + 0.14}] $y_up
        } else {
            rect m2 [expr {$xs - 0.14}] $y_down [expr {$xs + 0.14}] [expr {$y + $half}]
        }
        rect via1 [expr {$xs - 0.13}] [expr {$y - $half + 0.05}] [expr {$xs + 0.13}] [expr {$y + $half - 0.05}]
    }
}

# At l = 0.15 the generator contacts odd fingers above and even fingers below.
# Each row of contacts gets a metal1 strap, widened to the room between the
# strips and the guard ring, which leaves the ring at one corner (side "l" or
# "r") where the ring's side metal stops short, and a connector outside the
# ring joins the two straps. Returns the connector's x extent.
proc strap_gates {x y w nf pad ring side} {
    set half [expr {$w / 2.0}]
    set first [expr {$x - ($nf - 1) * 0.24 - 0.145}]
    set last [expr {$x + ($nf - 1) * 0.24 + 0.145}]
    set outer [expr {$nf * 0.24 + 0.685}]
    if {$side eq "r"} {
        set c0 [expr {$x + $outer + 0.195}]
        set c1 [expr {$c0 + 0.5}]
        set s0 $first
        set s1 $c1
    } else {
        set c1 [expr {$x - $outer - 0.195}]
        set c0 [expr {$c1 - 0.5}]
        set s0 $c0
        set s1 $last
    }
    set inner [expr {$half + $pad - 0.015}]
    set outside [expr {$half + $ring - 0.15}]
    rect m1 $s0 [expr {$y + $inner}] $s1 [expr {$y + $outside}]
    rect m1 $s0 [expr {$y - $outside}] $s1 [expr {$y - $inner}]
    rect m1 $c0 [expr {$y - $outside}] $c1 [expr {$y + $outside}]
    return [list $c0 $c1]
}

# Guard ring tie: a metal1 plate from y0 to y1 (the side towards the ring)
# joined to the ring by 0.8 um stubs up to y_ring. The plate keeps 0.3 um
# from the ring, because metal1 wider than 3 um needs 0.28 um to the gate
# straps that pass the ring.
proc tie_ring {x0 x1 y0 y1 y_ring} {
    rect m1 $x0 $y0 $x1 $y1
    set count [expr {max(1, int(($x1 - $x0) / 4.0))}]
    set step [expr {($x1 - $x0 - 0.8) / $count}]
    for {set i 0} {$i <= $count} {incr i} {
        set xs [expr {$x0 + $i * $step}]
        rect m1 $xs $y1 [expr {$xs + 0.8}] $y_ring
    }
}

file mkdir build/gds build/mag
# a script error leaves magic running to its end, so no stale GDS may stand in
file delete -force build/gds/$cell.gds
drc off
cellname rename (UNNAMED) $cell

# devices
# the clamp grows in fingers, not finger length, so that the cell grows in width only and
# the parent's VSS legs, which run the cell's height, keep their length
set clamp_nf 300
set clamp [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 20 l 0.15 nf $clamp_nf guard 1 viagl 90 viagr 90 viagt 90 viagb 90]
set driver_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_hvt \
    w 10 l 0.15 nf 160 guard 1 viagl 60 viagr 60 viagt 90 viagb 90]
set driver_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 5 l 0.15 nf 12 guard 1 viagl 50 viagr 50 viagt 90 viagb 90]

# first two driver stages
set stage1_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8_hvt \
    w 5 l 0.15 nf 12 guard 1 viagl 50 viagr 50 viagt 90 viagb 90]
set stage1_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt \
    w 5 l 0.15 nf 12 guard 1 viagl 50 viagr 50 viagt 90 viagb 90]
set stage2_p_nf 4
set stage2_p [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 \
    w 5 l 0.15 nf $stage2_p_nf guard 1 viagl 50 viagr 50 viagt 90 viagb 90]
set stage2_n [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 \
    w 10 l 0.15 nf 40 guard 1 viagl 50 viagr 50 viagt 90 viagb 90]

# trigger resistor: an odd count of segments of about 14 um puts its ends at
# opposite corners, and Magic extracts 0.198 um less than the segment sum for
# each fold. The kit's check keeps a segment within range, with a floor of
# 0.6 um because the kit's own 0.5 um minimum fails Magic's P+poly.1a.
set trigger_length 150.425
set segments [expr {2 * int($trigger_length / 28.0) + 1}]
set segment [expr {($trigger_length + 0.198 * ($segments - 1)) / $segments}]
set trigger_r [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w 0.35 l $segment nx $segments snake [expr {$segments > 1}] guard 0 lmin 0.6]]
set trigger_r [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    {*}[sky130::sky130_fd_pr__res_high_po_0p35_check $trigger_r]]
# clamp gate bleeder, folded like the trigger resistor into segments short enough
# for the gap above the column's nmos row
set bleed_length 100.0
set bleed_segments [expr {2 * int($bleed_length / 16.0) + 1}]
set bleed_segment [expr {($bleed_length + 0.198 * ($bleed_segments - 1)) / $bleed_segments}]
set bleed_r [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
    [list w 0.35 l $bleed_segment nx $bleed_segments snake 1 guard 0 lmin 0.6]]
set bleed_r [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    {*}[sky130::sky130_fd_pr__res_high_po_0p35_check $bleed_r]]
set trigger_c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    w 32 l 32 nx 2 ny 2 tconnect 1 bconnect 1]

# the generators' fixed outlines are offset from their drawing and would
# write a stray boundary into the GDS
set children [list $clamp $driver_p $driver_n $stage1_p $stage1_n $stage2_p $stage2_n $trigger_r $bleed_r $trigger_c]
foreach child $children {
    load $child
    property FIXED_BBOX {}
}
load $cell

# floorplan: capacitors on the left, the clamp above the VSS rail, the last driver
# stage's pmos under the VDD plate and its nmos beside the clamp, the first two
# stages in a column at the right end, nmos over a VSS plate and pmos under a VDD plate
set array_width 229.5
set width 266.0
set height 94.0
set rail 12.0
set cap_x 35.6
set cap_y 46.96
set clamp_x 154.5
set clamp_y 22.0
set p_x 114.0
set p_y 45.7
set n_x 76.5
set n_y 15.0
set r_x 77.5
set r_y 66.0

getcell $trigger_c 90 child 0 0 parent ${cap_x}um ${cap_y}um
getcell $clamp child 0 0 parent ${clamp_x}um ${clamp_y}um
getcell $driver_p child 0 0 parent ${p_x}um ${p_y}um
getcell $driver_n child 0 0 parent ${n_x}um ${n_y}um
getcell $trigger_r child 0 0 parent ${r_x}um ${r_y}um

# the resistor's ends are 0.35 um wide local interconnect at the lower left
# and upper right corners of its outline
set scale [cif scale out]
lassign [lmap value [box values] {expr {round($value * $scale * 1000) / 1000.0}}] \
    r_x0 r_y0 r_x1 r_y1

set column_x 230.0
set s2_x 243.0
set s1_x 260.5
set sn_y 24.0
set sp_y 62.0
getcell $stage2_n child 0 0 parent ${s2_x}um ${sn_y}um
getcell $stage1_n child 0 0 parent ${s1_x}um ${sn_y}um
getcell $stage2_p child 0 0 parent ${s2_x}um ${sp_y}um
getcell $stage1_p child 0 0 parent ${s1_x}um ${sp_y}um
set bleed_x 248.0
set bleed_y [expr {32.4 + $bleed_segment / 2.0}]
getcell $bleed_r child 0 0 parent ${bleed_x}um ${bleed_y}um
lassign [lmap value [box values] {expr {round($value * $scale * 1000) / 1000.0}}] \
    b_x0 b_y0 b_x1 b_y1

# clamp: drains up to the VDD band, sources down to the VSS band. Metal3
# over each half of the array takes the drains (upper half) and the sources
# (lower half) through via2 as well, so that no strip carries its whole
# finger's share of the 1.33 A alone.
set cd_y0 [expr {$clamp_y + 11.2}]
set cd_y1 [expr {$clamp_y + 15.2}]
set cs_y0 4.0
set cs_y1 [expr {$clamp_y - 11.2}]
set split_y0 [expr {$clamp_y - 0.3}]
set split_y1 [expr {$clamp_y + 0.3}]
set reach [expr {$clamp_nf * 0.24}]
strap_strips $clamp_x $clamp_y 20 $clamp_nf 1 $cd_y1 $cs_y0
set clamp_gate [strap_gates $clamp_x $clamp_y 20 $clamp_nf 0.16 0.67 r]
set clamp_gate_left [strap_gates $clamp_x $clamp_y 20 $clamp_nf 0.16 0.67 l]

set half_x0 [expr {$clamp_x - $reach - 0.2}]
set half_x1 [expr {$clamp_x + $reach + 0.2}]
rect m3 $half_x0 $cs_y0 $half_x1 $split_y0
rect m3 $half_x0 $split_y1 $half_x1 $cd_y1
for {set k 0} {$k <= $clamp_nf} {incr k} {
    set xs [expr {$clamp_x + ($k - $clamp_nf / 2) * 0.48}]
    if {$k % 2} {
        rect via2 [expr {$xs - 0.14}] [expr {$split_y1 + 0.2}] [expr {$xs + 0.14}] [expr {$clamp_y + 9.9}]
    } else {
        rect via2 [expr {$xs - 0.14}] [expr {$clamp_y - 9.9}] [expr {$xs + 0.14}] [expr {$split_y0 - 0.2}]
    }
}
cuts via3 $half_x0 $cs_y0 $half_x1 $split_y0
cuts via3 $half_x0 $split_y1 $half_x1 $cd_y1

set cd_x0 [expr {$clamp_x - $reach + 0.2}]
set cd_x1 [expr {$clamp_x + $reach - 0.2}]
rect m2 $cd_x0 $cd_y0 $cd_x1 $cd_y1
rect m3 $cd_x0 $cd_y0 $cd_x1 $cd_y1
cuts via2 $cd_x0 $cd_y0 $cd_x1 $cd_y1
cuts via3 $cd_x0 $cd_y0 $cd_x1 $cd_y1

# VSS band under the rail for the clamp and the driver nmos, with both
# substrate rings tied into it
set cs_x0 [expr {$n_x - 3.1}]
set cs_x1 [expr {$clamp_x + $reach + 0.3}]
tie_ring [expr {$clamp_x - $reach - 0.3}] $cs_x1 $cs_y0 [expr {$cs_y1 - 0.1}] [expr {$clamp_y - 10.8}]
tie_ring [expr {$n_x - 3.05}] [expr {$n_x + 3.05}] $cs_y0 [expr {$cs_y1 - 0.1}] [expr {$n_y - 3.3}]
foreach layer {m2 m3} {
    rect $layer $cs_x0 $cs_y0 $cs_x1 $cs_y1
}
cuts via1 [expr {$clamp_x - $reach - 0.3}] $cs_y0 $cs_x1 $cs_y1
cuts via1 [expr {$n_x - 3.05}] $cs_y0 [expr {$n_x + 3.05}] $cs_y1
cuts via2 $cs_x0 $cs_y0 $cs_x1 $cs_y1
cuts via3 $cs_x0 $cs_y0 $cs_x1 $cs_y1

# driver nmos: sources down to the VSS band, drains up to a band that joins
# the clamp's gate straps on their left
set nd_y0 [expr {$n_y + 3.8}]
set nd_y1 [expr {$n_y + 5.0}]
strap_strips $n_x $n_y 5 12 1 $nd_y1 $cs_y0
set n_gate [strap_gates $n_x $n_y 5 12 0.16 0.67 l]
rect m2 [expr {$n_x - 2.8}] $nd_y0 [lindex $clamp_gate_left 1] $nd_y1
cuts via1 [lindex $clamp_gate_left 0] $nd_y0 [lindex $clamp_gate_left 1] $nd_y1 0.05

# driver pmos: sources up to the VDD band, drains down to the gate band
set pd_y0 [expr {$p_y - 8.0}]
set pd_y1 [expr {$p_y - 6.5}]
set ps_y0 [expr {$p_y + 6.3}]
set ps_y1 [expr {$p_y + 10.0}]
strap_strips $p_x $p_y 10 160 0 $ps_y1 $pd_y0
set p_gate [strap_gates $p_x $p_y 10 160 0.205 0.715 l]
rect m2 [expr {$p_x - 38.6}] $pd_y0 [expr {$array_width - 0.2}] $pd_y1
set p_gate_right [strap_gates $p_x $p_y 10 160 0.205 0.715 r]
tie_ring [expr {$p_x - 38.7}] [expr {$p_x + 38.7}] $ps_y1 $ps_y0 [expr {$p_y + 5.8}]
foreach layer {m2 m3} {
    rect $layer [expr {$p_x - 38.7}] $ps_y0 [expr {$p_x + 38.7}] $ps_y1
}
cuts via1 [expr {$p_x - 38.7}] $ps_y0 [expr {$p_x + 38.7}] $ps_y1
cuts via2 [expr {$p_x - 38.7}] $ps_y0 [expr {$p_x + 38.7}] $ps_y1
cuts via3 [expr {$p_x - 38.7}] $ps_y0 [expr {$p_x + 38.7}] $ps_y1

# gate trunk on metal3 along the right edge, also the GATE port
set gate_x0 [lindex $clamp_gate 0]
set gate_y0 [expr {$clamp_y - 9.0}]
set gate_y1 $pd_y1
rect m3 $gate_x0 $gate_y0 $array_width $gate_y1
foreach yc [list [expr {$clamp_y - 8.0}] $clamp_y [expr {$clamp_y + 8.0}]] {
    stack13 [lindex $clamp_gate 0] [expr {$yc - 0.5}] [lindex $clamp_gate 1] [expr {$yc + 0.5}]
}
cuts via2 $gate_x0 $pd_y0 [expr {$array_width - 0.2}] $pd_y1 0.05

# trigger capacitors: top plates joined on the right to a metal4 spine, which
# drops to a metal3 trunk clear of the bottom plates; bottom plates reach the
# VSS rail through their own contact strips
set spine_x0 [expr {$cap_x + 34.1}]
set spine_x1 [expr {$cap_x + 36.1}]
set plate_lo0 [expr {$cap_y - 32.605}]
set plate_lo1 [expr {$cap_y - 0.995}]
set plate_hi0 [expr {$cap_y + 2.455}]
set plate_hi1 [expr {$cap_y + 34.065}]
rect m4 [expr {$cap_x + 33.5}] $plate_lo0 $spine_x1 $plate_lo1
rect m4 [expr {$cap_x + 33.5}] $plate_hi0 $spine_x1 $plate_hi1
rect m4 $spine_x0 $plate_lo0 $spine_x1 $plate_hi1
set trunk_x0 [expr {$cap_x + 34.4}]
set trunk_y0 [expr {$n_y - 3.5}]
set trunk_y1 [expr {$r_y0 + 1.2}]
rect m3 $trunk_x0 $trunk_y0 $spine_x1 $trunk_y1
cuts via3 $trunk_x0 $plate_lo0 $spine_x1 $trunk_y1 0.05

rect m4 [expr {$cap_x - 33.6}] $rail [expr {$cap_x + 33.6}] [expr {$cap_y - 33.94}]
rect m4 0 $rail [expr {$cap_x - 34.1}] [expr {$cap_y + 1.12}]
rect m4 0 [expr {$cap_y + 0.6}] [expr {$cap_x - 33.5}] [expr {$cap_y + 1.12}]

# last stage gates: a metal2 line from the pmos's left connector down to the
# nmos's, fed on the pmos's right connector from the column
set drive_x0 [lindex $n_gate 0]
set drive_x1 [lindex $n_gate 1]
rect m2 $drive_x0 [expr {$n_y - 0.3}] $drive_x1 [expr {$p_y + 0.3}]
cuts via1 $drive_x0 [expr {$n_y - 0.3}] $drive_x1 [expr {$n_y + 0.3}] 0.05
rect m2 $drive_x0 [expr {$p_y - 0.3}] [lindex $p_gate 1] [expr {$p_y + 0.3}]
cuts via1 [lindex $p_gate 0] [expr {$p_y - 0.3}] [lindex $p_gate 1] [expr {$p_y + 0.3}] 0.05

# trigger resistor: local interconnect from each end to a contact pad clear
# of the resistor, because a single segment carries contacts of its own
set pad_y0 $r_y0
set pad_y1 [expr {$r_y0 + 0.6}]
set pad_x0 [expr {$r_x0 - 1.3}]
set pad_x1 [expr {$r_x0 - 0.5}]
rect li $pad_x0 $pad_y0 [expr {$r_x0 + 0.35}] $pad_y1
rect m1 $pad_x0 $pad_y0 $pad_x1 $pad_y1
rect m2 $trunk_x0 $pad_y0 $pad_x1 $pad_y1
cuts mcon $pad_x0 $pad_y0 $pad_x1 $pad_y1 0.06
cuts via1 $pad_x0 $pad_y0 $pad_x1 $pad_y1 0.05
cuts via2 $trunk_x0 $pad_y0 $spine_x1 $pad_y1 0.05

set pad_y0 [expr {$r_y1 - 0.6}]
set pad_y1 $r_y1
set pad_x0 [expr {$r_x1 + 0.5}]
set pad_x1 [expr {$r_x1 + 1.3}]
rect li [expr {$r_x1 - 0.35}] $pad_y0 $pad_x1 $pad_y1
foreach layer {m1 m2 m3} {
    rect $layer $pad_x0 $pad_y0 $pad_x1 $pad_y1
}
cuts mcon $pad_x0 $pad_y0 $pad_x1 $pad_y1 0.06
foreach layer {via1 via2 via3} {
    cuts $layer $pad_x0 $pad_y0 $pad_x1 $pad_y1 0.05
}

# first two stages: each nmos takes VSS from a band under it and each pmos VDD
# from a band over it, both stacked up to the column's metal4 plates; stage 2
# drains join on a metal3 line and leave on metal2 for the last stage's gates,
# stage 1 drains join on a metal2 line that feeds the stage 2 gates, and the
# trigger comes from the trunk on metal3 above the last stage's pmos
set column_split0 40.0
set column_split1 40.5
set band_y0 13.0
set band_y1 17.2
set s2n_half [expr {40 * 0.24 + 0.3}]
set s1_half [expr {12 * 0.24 + 0.3}]
set s2p_half [expr {$stage2_p_nf * 0.24 + 0.3}]

strap_strips $s2_x $sn_y 10 40 1 [expr {$sn_y + 7.5}] $band_y0
strap_strips $s1_x $sn_y 5 12 1 [expr {$sn_y + 5.0}] $band_y0
set s2n_gate [strap_gates $s2_x $sn_y 10 40 0.16 0.67 r]
set s1n_gate [strap_gates $s1_x $sn_y 5 12 0.16 0.67 r]
tie_ring [expr {$s2_x - $s2n_half - 0.4}] [expr {$s2_x + $s2n_half + 0.4}] $band_y0 $band_y1 [expr {$sn_y - 5.8}]
tie_ring [expr {$s1_x - $s1_half - 0.4}] [expr {$s1_x + $s1_half + 0.4}] $band_y0 $band_y1 [expr {$sn_y - 3.3}]
set band_x0 [expr {$s2_x - $s2n_half - 0.4}]
set band_x1 [expr {$s1_x + $s1_half + 0.4}]
foreach layer {m2 m3} {
    rect $layer $band_x0 $band_y0 $band_x1 $band_y1
}
cuts via1 [expr {$s2_x - $s2n_half - 0.4}] $band_y0 [expr {$s2_x + $s2n_half + 0.4}] $band_y1
cuts via1 [expr {$s1_x - $s1_half - 0.4}] $band_y0 [expr {$s1_x + $s1_half + 0.4}] $band_y1
cuts via2 $band_x0 $band_y0 $band_x1 $band_y1
cuts via3 $band_x0 $band_y0 $band_x1 $band_y1

set pband_y0 [expr {$sp_y + 3.8}]
set pband_y1 [expr {$sp_y + 7.5}]
strap_strips $s2_x $sp_y 5 $stage2_p_nf 0 $pband_y1 [expr {$sp_y - 5.5}]
strap_strips $s1_x $sp_y 5 12 0 $pband_y1 [expr {$sp_y - 5.5}]
set s2p_gate [strap_gates $s2_x $sp_y 5 $stage2_p_nf 0.205 0.715 r]
set s1p_gate [strap_gates $s1_x $sp_y 5 12 0.205 0.715 r]
tie_ring [expr {$s2_x - $s2p_half - 0.4}] [expr {$s2_x + $s2p_half + 0.4}] $pband_y1 $pband_y0 [expr {$sp_y + 3.3}]
tie_ring [expr {$s1_x - $s1_half - 0.4}] [expr {$s1_x + $s1_half + 0.4}] $pband_y1 $pband_y0 [expr {$sp_y + 3.3}]
set pband_x0 [expr {$s2_x - $s2p_half - 0.4}]
foreach layer {m2 m3} {
    rect $layer $pband_x0 $pband_y0 $band_x1 $pband_y1
}
cuts via1 [expr {$s2_x - $s2p_half - 0.4}] $pband_y0 [expr {$s2_x + $s2p_half + 0.4}] $pband_y1
cuts via1 [expr {$s1_x - $s1_half - 0.4}] $pband_y0 [expr {$s1_x + $s1_half + 0.4}] $pband_y1
cuts via2 $pband_x0 $pband_y0 $band_x1 $pband_y1
cuts via3 $pband_x0 $pband_y0 $band_x1 $pband_y1

# stage 2 drains: nmos band, pmos band, the metal3 line between them, and the
# metal2 line to the last stage's pmos
set s2n_d0 [expr {$sn_y + 6.3}]
set s2n_d1 [expr {$sn_y + 7.5}]
set pd0 [expr {$sp_y - 5.5}]
set pd1 [expr {$sp_y - 4.0}]
rect m2 [expr {$s2_x - $s2n_half}] $s2n_d0 [expr {$s2_x + $s2n_half}] $s2n_d1
rect m2 [expr {min($s2_x - $s2p_half, $s2_x - 3.0)}] $pd0 [expr {$s2_x + $s2p_half}] $pd1
set s2_line0 [expr {$s2_x - 3.0}]
set s2_line1 [expr {$s2_x - 2.0}]
rect m3 $s2_line0 $s2n_d0 $s2_line1 $pd1
cuts via2 $s2_line0 $s2n_d0 $s2_line1 $s2n_d1 0.05
cuts via2 $s2_line0 $pd0 $s2_line1 $pd1 0.05
rect m2 [lindex $p_gate_right 0] [expr {$p_y - 0.3}] $s2_line1 [expr {$p_y + 0.3}]
cuts via1 [lindex $p_gate_right 0] [expr {$p_y - 0.3}] [lindex $p_gate_right 1] [expr {$p_y + 0.3}] 0.05
cuts via2 $s2_line0 [expr {$p_y - 0.3}] $s2_line1 [expr {$p_y + 0.3}] 0.05

# stage 1 drains and the stage 2 gates on one metal2 line in the gap between
# the two device columns
set s1_line0 [expr {$s1_x - $s1_half - 1.9}]
set s1_line1 [expr {$s1_line0 + 0.6}]
set s1n_d0 [expr {$sn_y + 3.8}]
set s1n_d1 [expr {$sn_y + 5.0}]
rect m2 $s1_line0 $s1n_d0 [expr {$s1_x + $s1_half}] $s1n_d1
rect m2 $s1_line0 $pd0 [expr {$s1_x + $s1_half}] $pd1
rect m2 $s1_line0 [expr {$sn_y - 0.3}] $s1_line1 [expr {$sp_y + 0.3}]
rect m2 [lindex $s2n_gate 0] [expr {$sn_y - 0.3}] $s1_line1 [expr {$sn_y + 0.3}]
cuts via1 [lindex $s2n_gate 0] [expr {$sn_y - 0.3}] [lindex $s2n_gate 1] [expr {$sn_y + 0.3}] 0.05
rect m2 [lindex $s2p_gate 0] [expr {$sp_y - 0.3}] $s1_line1 [expr {$sp_y + 0.3}]
cuts via1 [lindex $s2p_gate 0] [expr {$sp_y - 0.3}] [lindex $s2p_gate 1] [expr {$sp_y + 0.3}] 0.05

# trigger: metal3 from the trunk over the last stage's pmos, down the column's
# right edge to the stage 1 gates
set trig_y0 [expr {$sp_y - 3.0}]
set trig_y1 [expr {$trig_y0 + 0.6}]
set trig_x1 [expr {$width - 0.3}]
set trig_x0 [expr {$trig_x1 - 0.6}]
rect m3 $trunk_x0 $trig_y0 $trig_x1 $trig_y1
rect m3 $trig_x0 [expr {$sn_y - 0.3}] $trig_x1 [expr {$sp_y + 0.3}]
foreach {gate yc} [list $s1n_gate $sn_y $s1p_gate $sp_y] {
    rect m2 [lindex $gate 0] [expr {$yc - 0.3}] $trig_x1 [expr {$yc + 0.3}]
    cuts via1 [lindex $gate 0] [expr {$yc - 0.3}] [lindex $gate 1] [expr {$yc + 0.3}] 0.05
    cuts via2 $trig_x0 [expr {$yc - 0.3}] $trig_x1 [expr {$yc + 0.3}] 0.05
}

# bleeder: lower left end stacked down to the VSS plate, upper right end on a
# metal2 strip from the last stage's drain band
rect li [expr {$b_x0 - 1.3}] $b_y0 [expr {$b_x0 + 0.35}] [expr {$b_y0 + 0.6}]
foreach layer {m1 m2 m3} {
    rect $layer [expr {$b_x0 - 1.3}] $b_y0 [expr {$b_x0 - 0.5}] [expr {$b_y0 + 0.6}]
}
cuts mcon [expr {$b_x0 - 1.3}] $b_y0 [expr {$b_x0 - 0.5}] [expr {$b_y0 + 0.6}] 0.06
foreach layer {via1 via2 via3} {
    cuts $layer [expr {$b_x0 - 1.3}] $b_y0 [expr {$b_x0 - 0.5}] [expr {$b_y0 + 0.6}] 0.05
}
rect li [expr {$b_x1 - 0.35}] [expr {$b_y1 - 0.6}] [expr {$b_x1 + 1.3}] $b_y1
rect m1 [expr {$b_x1 + 0.5}] [expr {$b_y1 - 0.6}] [expr {$b_x1 + 1.3}] $b_y1
cuts mcon [expr {$b_x1 + 0.5}] [expr {$b_y1 - 0.6}] [expr {$b_x1 + 1.3}] $b_y1 0.06
rect m2 [expr {$array_width - 1.0}] $pd_y0 [expr {$b_x1 + 1.3}] $pd_y1
rect m2 [expr {$b_x1 + 0.5}] $pd_y0 [expr {$b_x1 + 1.3}] $b_y1
cuts via1 [expr {$b_x1 + 0.5}] [expr {$b_y1 - 0.6}] [expr {$b_x1 + 1.3}] $b_y1 0.05

# rails: VSS along the bottom edge and VDD along the top edge, each joined to
# a plate that reaches the middle of the clamp
set plate_x0 [expr {$spine_x1 + 0.5}]
rect m4 0 0 $width $rail
rect m4 $plate_x0 0 $width $split_y0
rect m4 0 [expr {$height - $rail}] $width $height
rect m4 $plate_x0 $split_y1 $array_width $height
rect m4 $column_x $split_y0 $width $column_split0
rect m4 $column_x $column_split1 $width $height
rect m4 $array_width $column_split1 $column_x $height

label_port VDD 1 metal4 power 0 [expr {$height - $rail}] $width $height
label_port VSS 2 metal4 ground 0 0 $width $rail
label_port GATE 3 metal3 signal [expr {$array_width - 1.5}] $gate_y0 $array_width $gate_y1

select top cell
puts [format "%s: %.3f x %.3f um" $cell [expr {[box width] * $scale}] [expr {[box height] * $scale}]]
save build/mag/$cell
foreach child $children {
    load $child
    save build/mag/$child
}
load build/mag/$cell
gds write build/gds/$cell
quit -noprompt
