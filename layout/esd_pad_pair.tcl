# esd_core_pair.tcl sets its own stripe counts and sources this file
if {![info exists pair]} {
    set pair {cell esd_pad_pair dp_stripes 24 dn_stripes 11 length 8}
}
dict with pair {}

proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# cut region inset from the metals it joins, so that both keep their enclosure
proc cuts {layer x0 y0 x1 y1} {
    rect $layer [expr {$x0 + 0.1}] [expr {$y0 + 0.1}] [expr {$x1 - 0.1}] [expr {$y1 - 0.1}]
}

proc port_rect {name index use x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c metal4
    port $name make $index
    port $name use $use
    port $name class inout
}

file mkdir build/gds build/mag
drc off
cellname rename (UNNAMED) $cell

# stripes of 0.65 um at a 1.5 um pitch, each between two shared tap stripes;
# the pd2nw lower rows get their mcon here, under the VDD plate
set pitch 1.5
set dp [magic::gencell_makecell sky130::sky130_fd_pr__diode_pd2nw_05v5 \
    w 0.65 l $length nx $dp_stripes ny 1 doverlap 1 \
    viagl 90 viagr 90 viagt 90 viagb 0]
set dn [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 \
    w 0.65 l $length nx $dn_stripes ny 1 doverlap 1 \
    viagl 90 viagr 90 viagt 90 viagb 90]

# the generators' fixed outlines are offset from their drawing and would
# write a stray boundary into the GDS
foreach child [list $dp $dn] {
    load $child
    property FIXED_BBOX {}
}
load $cell

# generator extents: tap rows sit 0.425 um past the stripe ends, the pd2nw
# substrate ring 0.69 um further out, and each outline 0.265 um past its ring
set dp_half [expr {$dp_stripes * $pitch / 2 + 0.955}]
set dn_half [expr {$dn_stripes * $pitch / 2 + 0.265}]
set gap [expr {max(0.0, 20.8 - 2 * $dp_half - 2 * $dn_half)}]
set width [expr {2 * $dp_half + $gap + 2 * $dn_half}]

# rail plates below the stripes, io bar above
set bottom 3.38
set top [expr {$bottom + $length}]
set height [expr {$top + 3.31}]
set dp_x $dp_half
set dn_x [expr {2 * $dp_half + $gap + $dn_half}]
getcell $dp child 0 0 parent ${dp_x}um [expr {$bottom + $length / 2.0}]um
getcell $dn child 0 0 parent ${dn_x}um [expr {$bottom + $length / 2.0}]um

set dp_stripe_x {}
set dn_stripe_x {}
set dp_tap_x {}
set dn_tap_x {}
for {set i 0} {$i <= $dp_stripes} {incr i} {
    lappend dp_tap_x [expr {$dp_x + ($i - $dp_stripes / 2.0) * $pitch}]
    if {$i < $dp_stripes} {
        lappend dp_stripe_x [expr {[lindex $dp_tap_x end] + $pitch / 2}]
    }
}
for {set i 0} {$i <= $dn_stripes} {incr i} {
    lappend dn_tap_x [expr {$dn_x + ($i - $dn_stripes / 2.0) * $pitch}]
    if {$i < $dn_stripes} {
        lappend dn_stripe_x [expr {[lindex $dn_tap_x end] + $pitch / 2}]
    }
}

# io stripes: metal2 over the stripe's metal1, two via1 columns along it
foreach x [concat $dp_stripe_x $dn_stripe_x] {
    rect m1 [expr {$x - 0.295}] $bottom [expr {$x + 0.295}] $top
    rect m2 [expr {$x - 0.295}] [expr {$bottom + 0.03}] [expr {$x + 0.295}] [expr {$top + 0.31}]
    rect via1 [expr {$x - 0.29}] [expr {$bottom + 0.06}] [expr {$x + 0.29}] [expr {$top - 0.03}]
}

# tap stripes: metal1 carried down into the rail plates; no metal2 over them,
# because beside the io metal2 it would add about 35 fF to the io node
foreach x [concat $dp_tap_x $dn_tap_x] {
    rect m1 [expr {$x - 0.115}] [expr {$bottom - 0.4}] [expr {$x + 0.115}] [expr {$top - 0.4}]
}
set row [expr {$bottom - 0.425}]
rect viali [lindex $dp_tap_x 0] [expr {$row - 0.085}] [lindex $dp_tap_x end] [expr {$row + 0.085}]

# pd2nw substrate ring: metal1 on three sides, joined to the pw2nd ring
set ring_left 0.265
set ring_right [expr {2 * $dp_half - 0.265}]
set ring_low [expr {$bottom - 1.115}]
set ring_high [expr {$top + 1.115}]
rect m1 [expr {$ring_left - 0.115}] [expr {$ring_high - 0.115}] [expr {$ring_right + 0.115}] [expr {$ring_high + 0.115}]
rect m1 [expr {$ring_left - 0.115}] [expr {$ring_low - 0.115}] [expr {$ring_left + 0.115}] [expr {$ring_high + 0.115}]
rect m1 [expr {$ring_right - 0.115}] 0 [expr {$ring_right + 0.115}] [expr {$ring_high + 0.115}]
rect m1 [expr {$ring_right - 0.115}] 0 [expr {[lindex $dn_tap_x 0] + 0.115}] [expr {$top + 0.51}]

# rail plates, metal1 to metal4; plates over 3 um wide keep 0.28 um (metal2)
# and 0.4 um (metal3, metal4) from other nets
set plate_m1 [expr {$bottom - 0.295}]
set plate [expr {$bottom - 0.25}]
set split [expr {2 * $dp_half - 0.6}]
set split_m4 [expr {min($split, $width - 10.2)}]
set vdd_m1 [list [expr {[lindex $dp_tap_x 0] - 0.13}] [expr {[lindex $dp_tap_x end] + 0.13}]]
set vss_m1 [list [expr {$ring_right - 0.115}] [expr {[lindex $dn_tap_x end] + 0.13}]]
set vdd_m2 [list 0 [expr {$split - 0.14}]]
set vss_m2 [list [expr {$split + 0.14}] $width]
set vdd_m4 [list 0 [expr {$split_m4 - 0.2}]]
set vss_m4 [list [expr {$split_m4 + 0.2}] $width]
foreach {m1 m2 m4} [list $vdd_m1 $vdd_m2 $vdd_m4 $vss_m1 $vss_m2 $vss_m4] {
    rect m1 [lindex $m1 0] 0 [lindex $m1 1] $plate_m1
    rect m2 [lindex $m2 0] 0 [lindex $m2 1] $plate
    rect m3 [lindex $m4 0] 0 [lindex $m4 1] $plate
    rect m4 [lindex $m4 0] 0 [lindex $m4 1] $plate
    cuts via1 [expr {max([lindex $m1 0], [lindex $m2 0])}] 0 \
        [expr {min([lindex $m1 1], [lindex $m2 1])}] $plate_m1
    cuts via2 [expr {max([lindex $m2 0], [lindex $m4 0])}] 0 \
        [expr {min([lindex $m2 1], [lindex $m4 1])}] $plate
    cuts via3 [lindex $m4 0] 0 [lindex $m4 1] $plate
}

# io bar, metal2 to metal4
set io_left [expr {[lindex $dp_stripe_x 0] - 0.295}]
set io_right [expr {[lindex $dn_stripe_x end] + 0.295}]
set io_low [expr {$top + 0.31}]
foreach layer {m2 m3 m4} {
    rect $layer $io_left $io_low $io_right $height
}
cuts via2 $io_left $io_low $io_right $height
cuts via3 $io_left $io_low $io_right $height

# the pair's own substrate, apart from the chip's
rect isosub 0 0 $width $height

port_rect IO 1 signal $io_left $io_low $io_right $height
port_rect VDD 2 power [lindex $vdd_m4 0] 0 [lindex $vdd_m4 1] $plate
port_rect VSS 3 ground [lindex $vss_m4 0] 0 [lindex $vss_m4 1] $plate

puts "$cell: [format %.3f $width] x [format %.3f $height] um"
save build/mag/$cell
foreach child [list $dp $dn] {
    load $child
    save build/mag/$child
}
load build/mag/$cell
gds write build/gds/$cell
quit -noprompt
