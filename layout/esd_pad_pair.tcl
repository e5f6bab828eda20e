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

# widths of n licon or mcon cuts in a row, and of a tap holding n mcon with
# its metal1 enclosure
proc licon_span {n} { expr {0.34 * $n - 0.17} }
proc mcon_span {n} { expr {0.36 * $n - 0.19} }
proc tap_span {n} { expr {[mcon_span $n] + 0.06} }

proc port_rect {name index use x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c metal4
    port $name make $index
    port $name use $use
    port $name class inout
}

# rail taps: a side tap between every two stripes, joined by a row below low
# and a row above high; licon fills the side taps and the rows between them,
# mcon and metal1 run over the side taps and the lower row (under the rail
# plate's metal1)
proc tap_mesh {diff contact xs columns rows_low rows_high low high} {
    set half [expr {[tap_span $columns] / 2}]
    set licon_half [expr {[licon_span $columns] / 2}]
    set mcon_half [expr {[mcon_span $columns] / 2}]
    set low_end [expr {$low - [tap_span $rows_low]}]
    set high_end [expr {$high + [tap_span $rows_high]}]
    set left [expr {[lindex $xs 0] - $half}]
    set right [expr {[lindex $xs end] + $half}]

    rect $diff $left $low_end $right $low
    rect $diff $left $high $right $high_end
    rect li $left [expr {$low_end + 0.03}] $right [expr {$low - 0.03}]
    rect li $left [expr {$high + 0.03}] $right [expr {$high_end - 0.03}]
    foreach x $xs {
        rect $diff [expr {$x - $half}] $low_end [expr {$x + $half}] $high_end
        rect $contact [expr {$x - $licon_half}] [expr {$low_end + 0.12}] \
            [expr {$x + $licon_half}] [expr {$high_end - 0.12}]
        rect li [expr {$x - $mcon_half}] [expr {$low_end + 0.03}] [expr {$x + $mcon_half}] [expr {$high_end - 0.03}]
        rect m1 [expr {$x - $half}] $low_end [expr {$x + $half}] $high_end
        rect mcon [expr {$x - $mcon_half}] [expr {$low_end + 0.03}] \
            [expr {$x + $mcon_half}] [expr {$high_end - 0.06}]
    }
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        foreach {y0 y1 rows} [list $low_end $low $rows_low $high $high_end $rows_high] {
            set middle [expr {($y0 + $y1) / 2}]
            rect $contact [expr {$a + $licon_half + 0.17}] [expr {$middle - [licon_span $rows] / 2}] \
                [expr {$b - $licon_half - 0.17}] [expr {$middle + [licon_span $rows] / 2}]
        }
        rect mcon [expr {$a + $mcon_half + 0.19}] [expr {$low_end + 0.03}] \
            [expr {$b - $mcon_half - 0.19}] [expr {$low - 0.03}]
    }
    return [list $low_end $high_end]
}

file mkdir build/gds build/mag
drc off
cellname rename (UNNAMED) $cell

# stripe to tap spacing as the generators draw it, and mcon columns in each
# side tap; dev_spacing puts the generators' own 0.17 um tap rings on the
# centre lines of the wide taps
set stripe 0.65
set dp_space 0.34
set dp_columns 2
set dn_space 0.34
set dn_columns 3
set dp_tap [tap_span $dp_columns]
set dn_tap [tap_span $dn_columns]
set dp_pitch [expr {$stripe + 2 * $dp_space + $dp_tap}]
set dn_pitch [expr {$stripe + 2 * $dn_space + $dn_tap}]

# sub_surround widens the generator's n-well to 0.18 past the wide n-taps,
# which moves its substrate ring out with it; a well painted here instead
# would overlap the p-well the generator paints inside that ring
set guard [expr {$dp_tap / 2 + 0.18 + 0.34 + 0.085}]
set dp [magic::gencell_makecell sky130::sky130_fd_pr__diode_pd2nw_05v5 \
    w $stripe l $length nx $dp_stripes ny 1 doverlap 1 \
    dev_spacing [expr {$dp_space - 0.145 + $dp_tap / 2}] \
    sub_surround [expr {$dp_tap / 2 + 0.095}] elc 0 erc 0 etc 0 ebc 0]
set dn [magic::gencell_makecell sky130::sky130_fd_pr__diode_pw2nd_05v5 \
    w $stripe l $length nx $dn_stripes ny 1 doverlap 1 \
    dev_spacing [expr {$dn_space - 0.145 + $dn_tap / 2}] elc 0 erc 0 etc 0 ebc 0]

# the generators' fixed outlines are offset from their drawing and would
# write a stray boundary into the GDS
foreach child [list $dp $dn] {
    load $child
    property FIXED_BBOX {}
}
load $cell

# tap centres from left to right: substrate ring, pd2nw n-taps, pw2nd p-taps
set ring_left 0.265
set dp_tap_x {}
for {set i 0} {$i <= $dp_stripes} {incr i} {
    lappend dp_tap_x [expr {$ring_left + $guard + $i * $dp_pitch}]
}
set ring_right [expr {[lindex $dp_tap_x end] + $guard}]
set dn_tap_x {}
for {set i 0} {$i <= $dn_stripes} {incr i} {
    lappend dn_tap_x [expr {$ring_right + 0.085 + $dn_space + $dn_tap / 2 + $i * $dn_pitch}]
}
set width [expr {max(20.8, [lindex $dn_tap_x end] + $dn_tap / 2 + 0.18)}]
set dp_stripe_x {}
foreach a [lrange $dp_tap_x 0 end-1] b [lrange $dp_tap_x 1 end] {
    lappend dp_stripe_x [expr {($a + $b) / 2}]
}
set dn_stripe_x {}
foreach a [lrange $dn_tap_x 0 end-1] b [lrange $dn_tap_x 1 end] {
    lappend dn_stripe_x [expr {($a + $b) / 2}]
}

# rail plates below the stripes
set bottom 3.38
set top [expr {$bottom + $length}]
set middle [expr {$bottom + $length / 2.0}]
getcell $dp child 0 0 parent [expr {([lindex $dp_tap_x 0] + [lindex $dp_tap_x end]) / 2}]um ${middle}um
getcell $dn child 0 0 parent [expr {([lindex $dn_tap_x 0] + [lindex $dn_tap_x end]) / 2}]um ${middle}um

# rail taps; no metal2 over them and no metal1 along the upper rows, because
# beside or under the io metal2 either would add to the io node. The pd2nw
# rows stay as tall as its taps are wide, since the generator's well and
# substrate ring grow alike on all four sides; the pw2nd lower row runs
# deeper under the VSS plate.
set dp_rows [tap_mesh nsd nsc $dp_tap_x $dp_columns 2 2 \
    [expr {$bottom - $dp_space}] [expr {$top + $dp_space}]]
tap_mesh psd psc $dn_tap_x $dn_columns 4 3 \
    [expr {$bottom - $dn_space}] [expr {$top + $dn_space}]

# pd2nw substrate ring: metal1 and mcon on three sides, joined to the pw2nd
# taps; mcon stops short of the corners
set ring_low [expr {[lindex $dp_rows 0] - ($guard - $dp_tap / 2)}]
set ring_high [expr {[lindex $dp_rows 1] + ($guard - $dp_tap / 2)}]
rect m1 [expr {$ring_left - 0.115}] [expr {$ring_high - 0.115}] [expr {$ring_right + 0.115}] [expr {$ring_high + 0.115}]
rect m1 [expr {$ring_left - 0.115}] [expr {$ring_low - 0.115}] [expr {$ring_left + 0.115}] [expr {$ring_high + 0.115}]
rect mcon [expr {$ring_left + 0.4}] [expr {$ring_high - 0.085}] [expr {$ring_right - 0.4}] [expr {$ring_high + 0.085}]
foreach x [list $ring_left $ring_right] {
    rect mcon [expr {$x - 0.085}] [expr {$ring_low + 0.4}] [expr {$x + 0.085}] [expr {$ring_high - 0.4}]
}
rect m1 [expr {$ring_right - 0.115}] 0 [expr {[lindex $dn_tap_x 0] + $dn_tap / 2}] [expr {$ring_high + 0.115}]

# io stripes: metal2 over the stripe's metal1, two via1 columns along it,
# carried over the upper tap rows and the substrate ring to the io bar
set io_low [expr {$ring_high + 0.115}]
foreach x [concat $dp_stripe_x $dn_stripe_x] {
    rect m1 [expr {$x - 0.295}] $bottom [expr {$x + 0.295}] $top
    rect m2 [expr {$x - 0.295}] [expr {$bottom + 0.03}] [expr {$x + 0.295}] $io_low
    rect via1 [expr {$x - 0.29}] [expr {$bottom + 0.06}] [expr {$x + 0.29}] [expr {$top - 0.03}]
}

# rail plates, metal1 to metal4; plates over 3 um wide keep 0.28 um (metal2)
# and 0.4 um (metal3, metal4) from other nets
set plate_m1 [expr {$bottom - 0.3}]
set plate [expr {$bottom - 0.25}]
set split [expr {$ring_right - 0.335}]
set split_m4 [expr {min($split, $width - 10.2)}]
set vdd_m1 [list [expr {[lindex $dp_tap_x 0] - $dp_tap / 2}] [expr {[lindex $dp_tap_x end] + $dp_tap / 2}]]
set vss_m1 [list [expr {$ring_right - 0.115}] [expr {[lindex $dn_tap_x end] + $dn_tap / 2}]]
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
set height [expr {$io_low + 3.0}]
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
