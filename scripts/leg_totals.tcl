#!/usr/bin/env tclsh
# usage: leg_totals.tcl FOLDER
#
# Totals each ESD bus leg of the drawn core from FOLDER/net_NAME.cif, the flattened
# geometry of one net each (written by scripts/extract_core.tcl), and the leg resistors'
# drawn w and l in FOLDER/cavrin_core.magic.spice. A leg is the whole series path of its
# diode: the line end's vias and contacts onto the diode, the diode's on-resistance, the
# contacts and vias of its rail net, the metal4 bus to the clamp, and the clamp's own rail
# on that side (FOLDER/net_VDD.cif or net_VSS.cif) from the bus down to the finger array.
# Every cut of a kind on a net is taken as in parallel, and metal1 and local-interconnect
# straps are left out. The clamp rail's metal4 is counted in squares along x, from the
# bus to the near end of the array and a third of the array's length beyond it (a load
# spread evenly along a line fed at one end), each slice at the height that the rail net's
# metal4 has there, with its metal5 shunts added at metal4's sheet over metal5's. Prints one line a leg, "NAME OHMS", after comment lines with the counts.

source [file join [file dirname [file normalize [info script]]] core_netlist.tcl]

namespace eval ::leg_totals {
    # high-end corner values of the kit's Magic technology file (extraction variants
    # hrhc and hrlc): ohms a cut, and metal4 ohms a square
    variable cut {
        licon_p 840.0
        licon_n 280.0
        mcon 23.0
        via1 15.0
        via2 8.0
        via3 8.0
    }
    variable metal4 0.056
    variable metal5 0.036

    # diode on-resistance: the kit's ESD diode subcircuits put 1.11 ohm in series with the
    # plain n-diode and its RF ESD p-diode cells up to 1.2 ohm, none with its geometry, so
    # both diodes take the larger value
    variable diode 1.2

    # a diffusion this tall or taller is a clamp finger (the clamp's are 20 um, every other
    # device's 10 um at most), and the clamp's cuts lie within this margin of the fingers
    variable finger 15.0
    variable margin_x 1.0
    variable margin_y 9.0
    variable slice 0.5

    # leg, rail net, line-end net, diode: pd2nw (anode p+ diffusion on the line end,
    # cathode n-tap on the rail) or pw2nd (cathode n+ diffusion on the line end, anode
    # p-tap on the rail)
    variable legs {
        vddp VDDP PAD pd2nw VDD
        vssp VSSP PAD pw2nd VSS
        vddc VDDC CORE pd2nw VDD
        vssc VSSC CORE pw2nd VSS
    }
}

proc ::leg_totals::fail {message} {
    return -code error -errorcode {LEG_TOTALS} $message
}

# CIF boxes as layer -> list of {x0 y0 x1 y1} in um; every record but the ones Magic
# writes for a flat cell is refused
proc ::leg_totals::read_cif {path} {
    set text [::core_netlist::read_file $path]
    regsub -all {\([^)]*\)} $text {} text
    set boxes [dict create]
    set layer ""
    set scale ""
    foreach record [split $text ";"] {
        set record [string trim $record]
        if {$record eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $record]
        switch -- [lindex $words 0] {
            DS {
                if {$scale ne "" || [llength $words] != 4} {
                    fail "$path: more than one cell or a garbled DS"
                }
                lassign $words - index numerator denominator
                if {![string is integer -strict $numerator] || ![string is integer -strict $denominator] || $denominator <= 0} {
                    fail "$path: garbled DS scale \"$record\""
                }
                set scale [expr {0.01 * $numerator / double($denominator)}]
            }
            L {
                set layer [lindex $words 1]
            }
            B {
                if {$scale eq "" || $layer eq ""} {
                    fail "$path: box before its cell or layer"
                }
                if {[llength $words] != 5} {
                    fail "$path: garbled box \"$record\""
                }
                foreach value [lrange $words 1 4] {
                    if {![string is integer -strict $value]} {
                        fail "$path: garbled box \"$record\""
                    }
                }
                lassign [lrange $words 1 4] length width x y
                dict lappend boxes $layer [list \
                    [expr {($x - $length / 2.0) * $scale}] [expr {($y - $width / 2.0) * $scale}] \
                    [expr {($x + $length / 2.0) * $scale}] [expr {($y + $width / 2.0) * $scale}]]
            }
            9 - 94 - 95 - DF - C - E - End {
            }
            default {
                fail "$path: unexpected record \"$record\""
            }
        }
    }
    if {$scale eq ""} {
        fail "$path: no cell"
    }
    return $boxes
}

proc ::leg_totals::layer {boxes name} {
    if {[dict exists $boxes $name]} {
        return [dict get $boxes $name]
    }
    return {}
}

proc ::leg_totals::inside {x y rects {margin 0.0}} {
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x >= $x0 - $margin && $x <= $x1 + $margin && $y >= $y0 - $margin && $y <= $y1 + $margin} {
            return 1
        }
    }
    return 0
}

# cuts of a layer whose centres lie on the first region and on the second
proc ::leg_totals::count {boxes cutLayer first second {within {}}} {
    set total 0
    foreach rect [layer $boxes $cutLayer] {
        lassign $rect x0 y0 x1 y1
        set x [expr {($x0 + $x1) / 2.0}]
        set y [expr {($y0 + $y1) / 2.0}]
        if {[inside $x $y [layer $boxes $first]] && [inside $x $y [layer $boxes $second]]
            && ($within eq "" || [inside $x $y $within])} {
            incr total
        }
    }
    return $total
}

# boxes of a layer whose centres lie in a region
proc ::leg_totals::within {boxes cutLayer region} {
    set total 0
    foreach rect [layer $boxes $cutLayer] {
        lassign $rect x0 y0 x1 y1
        if {[inside [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] $region]} {
            incr total
        }
    }
    return $total
}

# metal4 height of the clamp's rail at x: the rail band and the net's metal4 joined to it
# on the array's side, so that another cell's rail beyond the clamp is left out; metal5
# counts over that height only, as the metal4 height of the same sheet resistance
proc ::leg_totals::height {boxes x band} {
    variable metal4
    variable metal5
    lassign $band bottom top side
    set pieces {}
    foreach rect [layer $boxes MET4] {
        lassign $rect x0 y0 x1 y1
        if {$x < $x0 || $x > $x1} {
            continue
        }
        if {$side > 0} {
            set y0 [expr {max($y0, $bottom)}]
        } else {
            set y1 [expr {min($y1, $top)}]
        }
        if {$y1 > $y0} {
            lappend pieces [list $y0 $y1]
        }
    }
    set low $top
    set high $bottom
    set grown 1
    while {$grown} {
        set grown 0
        foreach piece $pieces {
            lassign $piece y0 y1
            if {$y1 >= $low - 1e-6 && $y0 <= $high + 1e-6 && ($y0 < $low || $y1 > $high)} {
                set low [expr {min($low, $y0)}]
                set high [expr {max($high, $y1)}]
                set grown 1
            }
        }
    }
    if {$high <= $low} {
        return 0.0
    }
    set total [expr {$high - $low}]
    foreach rect [layer $boxes MET5] {
        lassign $rect x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1} {
            set overlap [expr {min($y1, $high) - max($y0, $low)}]
            if {$overlap > 0} {
                set total [expr {$total + $overlap * $metal4 / $metal5}]
            }
        }
    }
    return $total
}

# squares of a net's metal4 along x from a to b
proc ::leg_totals::squares {boxes a b net band} {
    variable slice
    set total 0.0
    set steps [expr {int(ceil(abs($b - $a) / $slice))}]
    for {set k 0} {$k < $steps} {incr k} {
        set x [expr {min($a, $b) + ($k + 0.5) * abs($b - $a) / $steps}]
        set h [height $boxes $x $band]
        if {$h <= 0} {
            fail "no metal4 on $net at x = [format %.2f $x] um"
        }
        set total [expr {$total + abs($b - $a) / $steps / $h}]
    }
    return $total
}

# the clamp's rail on one side: {parts counts}. The bus lands where the pair net's
# metal4 comes nearest the finger array.
proc ::leg_totals::clamp_rail {rail pair net} {
    variable cut
    variable metal4
    variable finger
    variable margin_x
    variable margin_y
    set fingers {}
    foreach rect [layer $rail DIFF] {
        lassign $rect x0 y0 x1 y1
        if {$y1 - $y0 >= $finger && [inside [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] [layer $rail NSDM]]} {
            lappend fingers $rect
        }
    }
    if {![llength $fingers]} {
        fail "no clamp finger on $net"
    }
    lassign [lindex [bounds $fingers 0.0] 0] ax0 ay0 ax1 ay1
    set region [list [list [expr {$ax0 - $margin_x}] [expr {$ay0 - $margin_y}] [expr {$ax1 + $margin_x}] [expr {$ay1 + $margin_y}]]]

    set parts [dict create]
    set counts {}
    set licon [count $rail CONT DIFF NSDM $region]
    set mcon [count $rail MCON DIFF NSDM $region]
    dict set parts clamp_licon [term "$net licon on the clamp" $licon [dict get $cut licon_n]]
    dict set parts clamp_mcon [term "$net mcon on the clamp" $mcon [dict get $cut mcon]]
    lappend counts $licon $mcon
    foreach via {via1 via2 via3} layer {VIA1 VIA2 VIA3} {
        set number [within $rail $layer $region]
        lappend counts $number
        dict set parts clamp_$via [term "$layer on $net over the clamp" $number [dict get $cut $via]]
    }

    set landing ""
    set best ""
    foreach rect [layer $pair MET4] {
        lassign $rect x0 y0 x1 y1
        set dx [expr {max(0.0, $ax0 - $x1, $x0 - $ax1)}]
        set dy [expr {max(0.0, $ay0 - $y1, $y0 - $ay1)}]
        set distance [expr {hypot($dx, $dy)}]
        if {$best eq "" || $distance < $best} {
            set best $distance
            set landing $rect
        }
    }
    if {$landing eq ""} {
        fail "no metal4 on the bus side of the $net rail"
    }
    lassign $landing x0 y0 x1 y1
    if {$x1 < $ax0} {
        set from $x1
        set near $ax0
        set far [expr {$ax0 + ($ax1 - $ax0) / 3.0}]
    } elseif {$x0 > $ax1} {
        set from $x0
        set near $ax1
        set far [expr {$ax1 - ($ax1 - $ax0) / 3.0}]
    } else {
        set from [expr {($x0 + $x1) / 2.0}]
        set near $from
        set far [expr {$from + ($ax0 + $ax1 - 2.0 * $from) / 3.0}]
    }
    # the rail band is the net's widest metal4, and the array lies to one side of it
    set band ""
    set widest 0.0
    foreach rect [layer $rail MET4] {
        lassign $rect left bottom right top
        if {$right - $left > $widest} {
            set widest [expr {$right - $left}]
            set band [list $bottom $top [expr {($ay0 + $ay1) / 2.0 > ($bottom + $top) / 2.0 ? 1 : -1}]]
        }
    }
    if {$band eq ""} {
        fail "no metal4 rail on $net"
    }
    set run [expr {[squares $rail $from $near $net $band] + [squares $rail $near $far $net $band]}]
    dict set parts clamp_metal4 [expr {$metal4 * $run}]
    list $parts $counts [format "array x %.1f to %.1f, bus at x %.1f to %.1f, %.2f squares" $ax0 $ax1 $x0 $x1 $run]
}

proc ::leg_totals::term {what count ohms} {
    if {$count <= 0} {
        fail "no $what"
    }
    expr {$ohms / $count}
}

proc ::leg_totals::bounds {rects margin} {
    if {![llength $rects]} {
        return {}
    }
    lassign [lindex $rects 0] left bottom right top
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        set left [expr {min($left, $x0)}]
        set bottom [expr {min($bottom, $y0)}]
        set right [expr {max($right, $x1)}]
        set top [expr {max($top, $y1)}]
    }
    list [list [expr {$left - $margin}] [expr {$bottom - $margin}] [expr {$right + $margin}] [expr {$top + $margin}]]
}

# leg resistors' drawn w and l from Magic's netlist, by the nets they join
proc ::leg_totals::bus_geometry {path} {
    set found [dict create]
    foreach card [::core_netlist::cards [::core_netlist::read_file $path]] {
        set card [string trim $card]
        if {![string match -nocase r* $card]} {
            continue
        }
        lassign [::core_netlist::device $card] name nodes model parameters
        if {$model ne "sky130_fd_pr__res_generic_m4"} {
            continue
        }
        foreach {leg pair rail} $::core_netlist::legs {
            if {[lsort $nodes] ne [lsort [list $pair $rail]]} {
                continue
            }
            if {[catch {list [::core_netlist::parameter $parameters w $name] \
                    [::core_netlist::parameter $parameters l $name]} size] || [lindex $size 0] <= 0 || [lindex $size 1] <= 0} {
                fail "$path: leg $leg resistor without a usable w and l: $card"
            }
            if {[dict exists $found $leg]} {
                fail "$path: two resistors on leg $leg"
            }
            dict set found $leg $size
        }
    }
    foreach {leg pair rail} $::core_netlist::legs {
        if {![dict exists $found $leg]} {
            fail "$path: no metal4 resistor between $pair and $rail"
        }
    }
    return $found
}

# returns {totals comments}
proc ::leg_totals::totals {folder} {
    variable cut
    variable metal4
    variable diode
    variable legs
    set buses [bus_geometry [file join $folder cavrin_core.magic.spice]]
    set totals [dict create]
    set comments {}
    set clampRails [dict create]
    foreach side {VDD VSS} {
        dict set clampRails $side [read_cif [file join $folder net_$side.cif]]
    }
    foreach {leg net line kind clampSide} $legs {
        set rail [read_cif [file join $folder net_$net.cif]]
        set end [read_cif [file join $folder net_$line.cif]]
        if {$kind eq "pd2nw"} {
            set lineContacts [count $end CONT DIFF PSDM]
            set lineMcon [count $end MCON DIFF PSDM]
            set railContacts [count $rail CONT TAP NSDM]
            set railMcon [count $rail MCON TAP NSDM]
            set lineCut licon_p
            set railCut licon_n
        } else {
            # only the p-taps beside the n+ stripes: the pd2nw's substrate ring on
            # the same net lies in parallel through the substrate and is not counted
            set stripes {}
            foreach rect [layer $end DIFF] {
                lassign $rect x0 y0 x1 y1
                if {[inside [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}] [layer $end NSDM]]} {
                    lappend stripes $rect
                }
            }
            set near [bounds $stripes 1.5]
            set lineContacts [count $end CONT DIFF NSDM]
            set lineMcon [count $end MCON DIFF NSDM]
            set railContacts [count $rail CONT TAP PSDM $near]
            set railMcon [count $rail MCON TAP PSDM $near]
            set lineCut licon_n
            set railCut licon_p
        }
        set parts [dict create]
        dict set parts line_licon [term "$line licon on the $kind" $lineContacts [dict get $cut $lineCut]]
        dict set parts line_mcon [term "$line mcon on the $kind" $lineMcon [dict get $cut mcon]]
        dict set parts rail_licon [term "$net licon on the $kind" $railContacts [dict get $cut $railCut]]
        dict set parts rail_mcon [term "$net mcon on the $kind" $railMcon [dict get $cut mcon]]
        set counts [list $lineContacts $lineMcon $railContacts $railMcon]
        foreach via {via1 via2 via3} layer {VIA1 VIA2 VIA3} {
            foreach side [list $line $net] geometry [list $end $rail] {
                set number [llength [layer $geometry $layer]]
                lappend counts $number
                dict set parts [string tolower $side]_$via [term "$layer on $side" $number [dict get $cut $via]]
            }
        }
        lassign [dict get $buses $leg] width length
        dict set parts bus [expr {$metal4 * $length / $width}]
        dict set parts diode $diode
        lassign [clamp_rail [dict get $clampRails $clampSide] $rail $clampSide] clampParts clampCounts clampNote
        set parts [dict merge $parts $clampParts]
        set total [tcl::mathop::+ {*}[dict values $parts]]
        dict set totals $leg $total
        set detail {}
        dict for {name value} $parts {
            lappend detail [format "%s %.4f" $name $value]
        }
        lappend comments "# $leg: cuts [join $counts /] (licon and mcon on $line, on $net; via1, via2, via3 on $line and $net), bus w=$width l=$length"
        lappend comments "# $leg: clamp $clampSide rail cuts [join $clampCounts /] (licon, mcon, via1, via2, via3), $clampNote"
        lappend comments "# $leg: [join $detail {, }]"
    }
    list $totals $comments
}

proc ::leg_totals::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: leg_totals.tcl FOLDER"
        return 2
    }
    if {[catch {totals [lindex $arguments 0]} result]} {
        puts stderr "leg totals: $result"
        return 1
    }
    lassign $result totals comments
    puts "# written by scripts/leg_totals.tcl from [lindex $arguments 0]"
    puts [join $comments \n]
    dict for {leg ohms} $totals {
        puts [format "%s %.4f" $leg $ohms]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::leg_totals::main $::argv]
}
