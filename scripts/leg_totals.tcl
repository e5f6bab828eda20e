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
    lassign [height_parts $boxes $x $band] four five
    expr {$four + $five * $metal4 / $metal5}
}

# metal4 and metal5 heights of the clamp's rail at x
proc ::leg_totals::height_parts {boxes x band} {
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
        return {0.0 0.0}
    }
    set five 0.0
    foreach rect [layer $boxes MET5] {
        lassign $rect x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1} {
            set overlap [expr {min($y1, $high) - max($y0, $low)}]
            if {$overlap > 0} {
                set five [expr {$five + $overlap}]
            }
        }
    }
    list [expr {$high - $low}] $five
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
proc ::leg_totals::clamp_rail {rail pair net leg} {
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

    # the rail's narrowest section between the bus and the array, for the densities
    variable sections
    set narrowest ""
    set steps [expr {max(1, int(ceil(abs($near - $from) / 0.5)))}]
    for {set k 0} {$k < $steps} {incr k} {
        set x [expr {min($from, $near) + ($k + 0.5) * abs($near - $from) / $steps}]
        set section [height_parts $rail $x $band]
        if {$narrowest eq "" || [lindex $section 0] + [lindex $section 1] < [lindex $narrowest 0] + [lindex $narrowest 1]} {
            set narrowest $section
        }
    }
    dict set sections $leg $narrowest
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
        lassign [clamp_rail [dict get $clampRails $clampSide] $rail $clampSide $leg] clampParts clampCounts clampNote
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

# adiabatic melting density of each layer in the zap: an HBM pulse decaying with tau puts
# J0^2 tau / 2 of action into a conductor, which melts when that reaches
# K = cv / (rho tc1) ln((1 + tc1 (Tm - tnom)) / (1 + tc1 (T0 - tnom))), with rho the
# kit's high-end sheet times its thickness and tc1 its linear temperature coefficient
namespace eval ::leg_totals {
    # high-end ohms a square (Magic's hrhc variant), thickness in um (Magic's height
    # table), tc1 from the kit's metal models (tnom 30 C)
    variable layers {
        MET1 {0.145 0.36 3.179e-3}
        MET2 {0.145 0.36 3.161e-3}
        MET3 {0.056 0.845 3.424e-3}
        MET4 {0.056 0.845 3.424e-3}
        MET5 {0.036 1.26 3.500e-3}
    }

    # aluminium's heat capacity in J/cm3/K and melting point, the zap's start at the
    # high end of the range, the HBM decay and the half that the limit keeps
    variable heat 2.43
    variable melting 660.0
    variable start 85.0
    variable nominal 30.0
    variable tau 150e-9
    variable share 0.5

    # each pair's peak share of the 1.33 A zap: ss, res and cap high, 85 C reads 0.99 A
    # (PS) and 0.95 A (ND) at the pad pair and 0.33 and 0.37 A at the core pair, taken
    # here with about 12 % on top
    variable pair_amps {PAD 1.10 CORE 0.42}
}

# A/cm2 at which a layer melts in the zap
proc ::leg_totals::melting_density {layer} {
    variable layers
    variable heat
    variable melting
    variable start
    variable nominal
    variable tau
    if {![dict exists $layers $layer]} {
        fail "no melting density for layer $layer"
    }
    lassign [dict get $layers $layer] sheet thickness tc1
    set rho [expr {$sheet * $thickness * 1e-4}]
    set action [expr {$heat / ($rho * $tc1) * log((1.0 + $tc1 * ($melting - $nominal)) / (1.0 + $tc1 * ($start - $nominal)))}]
    expr {sqrt(2.0 * $action / $tau)}
}

# a conductor's current split over its layers by sheet conductance, each layer given as
# {layer width_um}; returns the worst {layer amps density limit ratio}
proc ::leg_totals::worst_layer {amps parts} {
    variable layers
    variable share
    set conductance 0.0
    foreach {layer width} $parts {
        if {$width > 0} {
            set conductance [expr {$conductance + $width / [lindex [dict get $layers $layer] 0]}]
        }
    }
    if {$conductance <= 0} {
        fail "a conductor with no metal"
    }
    set worst ""
    foreach {layer width} $parts {
        if {$width <= 0} {
            continue
        }
        lassign [dict get $layers $layer] sheet thickness
        set current [expr {$amps * $width / $sheet / $conductance}]
        set density [expr {$current / ($width * $thickness * 1e-8)}]
        set limit [expr {$share * [melting_density $layer]}]
        set ratio [expr {$density / $limit}]
        if {$worst eq "" || $ratio > [lindex $worst end]} {
            set worst [list $layer $current $density $limit $ratio]
        }
    }
    return $worst
}

# widths of each metal of a net over the point (x, y), clipped to x +- reach
proc ::leg_totals::widths_at {boxes x y reach} {
    set parts {}
    foreach layer {MET1 MET2 MET3 MET4 MET5} {
        set width 0.0
        foreach rect [layer $boxes $layer] {
            lassign $rect x0 y0 x1 y1
            if {$y >= $y0 && $y <= $y1 && $x1 >= $x - $reach && $x0 <= $x + $reach} {
                set width [expr {$width + min($x1, $x + $reach) - max($x0, $x - $reach)}]
            }
        }
        lappend parts $layer $width
    }
    return $parts
}

# worst over y from a to b of a conductor at x
proc ::leg_totals::worst_scan {boxes x a b reach amps} {
    set worst ""
    set steps 40
    for {set k 0} {$k <= $steps} {incr k} {
        set y [expr {$a + ($b - $a) * $k / double($steps)}]
        set row [worst_layer $amps [widths_at $boxes $x $y $reach]]
        if {$worst eq "" || [lindex $row end] > [lindex $worst end]} {
            set worst $row
        }
    }
    return $worst
}

proc ::leg_totals::centre {rect} {
    lassign $rect x0 y0 x1 y1
    list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]
}

# the diode stripes of a line-end net: diffusion under the implant
proc ::leg_totals::stripes {boxes implant} {
    set found {}
    foreach rect [layer $boxes DIFF] {
        lassign [centre $rect] x y
        if {[inside $x $y [layer $boxes $implant]]} {
            lappend found $rect
        }
    }
    return [lsort -real -index 0 $found]
}

# every conductor of the zap path as {name layer amps density limit ratio}: each pair's
# IO bar, its stripes with their necks up to the bar, the rail taps beside the stripes,
# the legs and the clamp's rails from the bus to the array
proc ::leg_totals::densities {folder} {
    variable pair_amps
    variable legs
    variable sections
    set sections [dict create]
    totals $folder
    set buses [bus_geometry [file join $folder cavrin_core.magic.spice]]
    set rows {}
    foreach {leg net line kind clampSide} $legs {
        set amps [dict get $pair_amps $line]
        set end [read_cif [file join $folder net_$line.cif]]
        set rail [read_cif [file join $folder net_$net.cif]]
        set implant [expr {$kind eq "pd2nw" ? "PSDM" : "NSDM"}]
        set tapImplant [expr {$kind eq "pd2nw" ? "NSDM" : "PSDM"}]
        set found [stripes $end $implant]
        if {![llength $found]} {
            fail "no $kind stripe on $line"
        }
        set each [expr {$amps / [llength $found]}]
        set pitch 2.0
        if {[llength $found] > 1} {
            set pitch [expr {[lindex [centre [lindex $found 1]] 0] - [lindex [centre [lindex $found 0]] 0]}]
        }

        # the bar is the line net's widest metal2, and each stripe's neck runs up to it
        set bar ""
        foreach rect [layer $end MET2] {
            lassign $rect x0 y0 x1 y1
            if {$bar eq "" || $x1 - $x0 > [lindex $bar 2] - [lindex $bar 0]} {
                set bar $rect
            }
        }
        if {$bar eq ""} {
            fail "no metal2 on $line"
        }
        set worst ""
        foreach stripe $found {
            lassign $stripe x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0}]
            set row [worst_scan $end $x [expr {$y1 - 0.5}] [expr {[lindex $bar 1] - 0.01}] [expr {$pitch / 2.0}] $each]
            if {$worst eq "" || [lindex $row end] > [lindex $worst end]} {
                set worst $row
            }
        }
        lappend rows [list "${leg}_stripe" {*}$worst]

        # taps: the rail net's side taps between the stripes, each feeding a stripe's
        # worth, scanned across the stripes' lower end where they join the plate
        set low [lindex [lsort -real [lmap stripe $found {lindex $stripe 1}]] 0]
        set left [expr {[lindex $found 0 0] - $pitch}]
        set right [expr {[lindex $found end 2] + $pitch}]
        set worst ""
        foreach rect [layer $rail TAP] {
            lassign $rect x0 y0 x1 y1
            lassign [centre $rect] x y
            if {$y1 - $y0 <= $x1 - $x0 || $y0 > $low || $y1 < $low || $x < $left || $x > $right
                    || ![inside $x $y [layer $rail $tapImplant]]} {
                continue
            }
            set row [worst_scan $rail $x [expr {$low - 0.25}] [expr {$low + 0.25}] [expr {$pitch / 2.0}] $each]
            if {$worst eq "" || [lindex $row end] > [lindex $worst end]} {
                set worst $row
            }
        }
        if {$worst eq ""} {
            fail "no side tap on $net"
        }
        lappend rows [list "${leg}_tap" {*}$worst]

        # the leg resistor at its drawn width, and the pair's IO bar with the whole share
        lassign [dict get $buses $leg] width length
        lappend rows [list "${leg}_leg" {*}[worst_layer $amps [list MET4 $width]]]
        lassign [dict get $sections $leg] four five
        lappend rows [list "${leg}_clamp_rail" {*}[worst_layer $amps [list MET4 $four MET5 $five]]]
        lassign [centre $bar] x y
        set height [expr {[lindex $bar 3] - [lindex $bar 1]}]
        set parts {}
        foreach layer {MET2 MET3 MET4} {
            lappend parts $layer [expr {[inside $x $y [layer $end $layer]] ? $height : 0.0}]
        }
        lappend rows [list "[string tolower $line]_bar" {*}[worst_layer $amps $parts]]
    }
    return [lsort -unique -index 0 $rows]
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
    if {[catch {densities [lindex $arguments 0]} rows]} {
        puts stderr "leg totals: $rows"
        return 1
    }
    puts "# written by scripts/leg_totals.tcl from [lindex $arguments 0]"
    puts [join $comments \n]
    puts "# densities in the zap against half the adiabatic melting density, worst first"
    foreach row [lsort -real -decreasing -index end $rows] {
        lassign $row name layer amps density limit ratio
        puts [format "# density %s %s %.1f mA %.3g A/cm2 limit %.3g ratio %.2f" $name $layer [expr {$amps * 1e3}] $density $limit $ratio]
    }
    dict for {leg ohms} $totals {
        puts [format "%s %.4f" $leg $ohms]
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::leg_totals::main $::argv]
}
