#!/usr/bin/env tclsh
# usage: core_netlist.tcl MAGIC_NETLIST LEG_TOTALS OUTPUT ?LEG_SCALE?
#
# Writes the project's own extracted netlist of cavrin_core from Magic's flat one. Each
# bus leg resistor keeps its drawn w and l and takes its total from the leg file as r=,
# because the extraction is capacitance only and the kit's diode models carry no
# on-resistance. Equal parallel MOS fingers (same model, w, l, gate, bulk and the same
# two channel nets in either order) merge into one kit device with m=N mult=N at the
# finger's width, so the model bin and the mismatch draw of the array are kept. Magic
# writes a diode's perim in pm and its area in pm2, which become um and um2 here, the
# units of the kit's models under their scale of 1e-6. A capacitor on a node that no
# device and no port reaches (the body of a metal-resistor marker) is left out, because
# ngspice finds no operating point with such a node.

namespace eval ::core_netlist {
    # leg name, the net at the pair's end and the rail it reaches
    variable legs {
        vddp VDDP VDD
        vssp VSSP VSS
        vddc VDDC VDD
        vssc VSSC VSS
    }
}

proc ::core_netlist::fail {message} {
    return -code error -errorcode {CORE_NETLIST} $message
}

proc ::core_netlist::read_file {path} {
    if {![file isfile $path] || [catch {open $path r} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Magic writes values of a thousand and more with a k suffix (ad=1.17321k)
proc ::core_netlist::number {text where} {
    if {![regexp {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?)(k?)$} $text -> mantissa - - suffix]} {
        fail "$where: garbled number \"$text\""
    }
    set value [expr {double($mantissa)}]
    if {$suffix eq "k"} {
        set value [expr {$value * 1e3}]
    }
    return $value
}

# leg totals: lines of a leg name and ohms, each of the four legs exactly once
proc ::core_netlist::read_legs {path} {
    variable legs
    set totals [dict create]
    set number 0
    foreach line [split [read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail "$path line $number: [llength $fields] of 2 fields"
        }
        lassign $fields leg value
        if {[dict exists $totals $leg]} {
            fail "$path line $number: $leg given twice"
        }
        set ohms [number $value "$path line $number"]
        if {$ohms <= 0} {
            fail "$path line $number: $leg of $value ohm is not positive"
        }
        dict set totals $leg $ohms
    }
    foreach {leg pair rail} $legs {
        if {![dict exists $totals $leg]} {
            fail "$path has no total for leg $leg"
        }
    }
    return $totals
}

# card lines with continuations joined, comments kept apart
proc ::core_netlist::cards {text} {
    set cards {}
    foreach line [split [string map {\r {}} $text] \n] {
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                fail "continuation before any card"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# splits a device card into {name nodes model parameters}; parameters as a list of pairs
proc ::core_netlist::device {card} {
    set words [regexp -all -inline {\S+} $card]
    set name [lindex $words 0]
    set nodes {}
    set model ""
    set parameters {}
    foreach word [lrange $words 1 end] {
        if {[string match *=* $word]} {
            if {$model eq ""} {
                fail "$name: parameter $word before the model"
            }
            set index [string first = $word]
            lappend parameters [string tolower [string range $word 0 [expr {$index - 1}]]] \
                [string range $word [expr {$index + 1}] end]
        } elseif {$model ne ""} {
            fail "$name: word \"$word\" after the parameters began"
        } elseif {[string match sky130_fd_pr__* $word]} {
            set model $word
        } else {
            lappend nodes $word
        }
    }
    return [list $name $nodes $model $parameters]
}

proc ::core_netlist::parameter {parameters key name} {
    if {![dict exists $parameters $key]} {
        fail "$name has no $key="
    }
    number [dict get $parameters $key] "$name $key"
}

proc ::core_netlist::format_number {value} {
    string trimright [string trimright [format %.6f $value] 0] .
}

# returns the output text; a problem is an error
proc ::core_netlist::write {magicText totals} {
    variable legs
    set output {}
    set inside 0
    set seen 0
    set groups [dict create]
    set order {}
    set legsFound [dict create]
    set magicCards [cards [string trimright $magicText]]
    set reached [reached $magicCards]

    foreach card $magicCards {
        set trimmed [string trim $card]
        set first [string tolower [lindex [regexp -all -inline {\S+} $trimmed] 0]]
        if {$first eq ".subckt"} {
            if {[lindex $trimmed 1] ne "cavrin_core"} {
                fail "subcircuit [lindex $trimmed 1] where cavrin_core was expected"
            }
            if {$seen} {
                fail "more than one .subckt"
            }
            set inside 1
            set seen 1
            lappend output $card
            continue
        }
        if {$first eq ".ends"} {
            if {!$inside} {
                fail ".ends outside a subcircuit"
            }
            # merged fingers go in before the end, in the order first met
            foreach key $order {
                lappend output [merged [dict get $groups $key]]
            }
            lappend output $card
            set inside 0
            continue
        }
        if {!$inside || $trimmed eq "" || [string index $trimmed 0] eq "*"} {
            lappend output $card
            continue
        }
        switch -glob -- $first {
            x* {
                lassign [device $trimmed] name nodes model parameters
                if {$model eq ""} {
                    fail "$name: no kit model"
                }
                if {[string match *diode* $model]} {
                    lappend output [diode $name $nodes $model $parameters]
                } elseif {[string match *fet* $model]} {
                    if {[llength $nodes] != 4} {
                        fail "$name: [llength $nodes] of 4 MOS terminals"
                    }
                    if {[dict exists $parameters m] || [dict exists $parameters mult]} {
                        fail "$name: already carries m or mult"
                    }
                    lassign $nodes drain gate source bulk
                    set w [parameter $parameters w $name]
                    set l [parameter $parameters l $name]
                    foreach key {ad as pd ps} {
                        dict set parameters $key [parameter $parameters $key $name]
                    }
                    # the channel nets in a fixed order, so swapped fingers join their group
                    if {[string compare $drain $source] > 0} {
                        set parameters [dict replace $parameters \
                            ad [dict get $parameters as] as [dict get $parameters ad] \
                            pd [dict get $parameters ps] ps [dict get $parameters pd]]
                        lassign [list $source $drain] drain source
                    }
                    set key [list $model $w $l $drain $gate $source $bulk]
                    if {![dict exists $groups $key]} {
                        lappend order $key
                        dict set groups $key [list $name [list $drain $gate $source $bulk] $model $w $l {}]
                    }
                    dict update groups $key entry {
                        lset entry 5 [concat [lindex $entry 5] [list $parameters]]
                    }
                } else {
                    lappend output $card
                }
            }
            r* {
                lassign [device $trimmed] name nodes model parameters
                if {![string match sky130_fd_pr__res_generic_m* $model]} {
                    lappend output $card
                    continue
                }
                if {[dict exists $parameters r]} {
                    fail "$name: already carries r="
                }
                set leg ""
                foreach {candidate pair rail} $legs {
                    if {[lsort $nodes] eq [lsort [list $pair $rail]]} {
                        set leg $candidate
                    }
                }
                if {$leg eq ""} {
                    fail "$name: metal resistor between [join $nodes { and }] is no bus leg"
                }
                if {[dict exists $legsFound $leg]} {
                    fail "$name: a second resistor on leg $leg"
                }
                dict set legsFound $leg $name
                parameter $parameters w $name
                parameter $parameters l $name
                lappend output "$trimmed r=[format_number [dict get $totals $leg]]"
            }
            c* {
                lassign [regexp -all -inline {\S+} $trimmed] name first second
                if {![dict exists $reached $first] || ![dict exists $reached $second]} {
                    lappend output "* left out, on a node no device reaches: $trimmed"
                } else {
                    lappend output $card
                }
            }
            default {
                lappend output $card
            }
        }
    }
    if {!$seen} {
        fail "no .subckt cavrin_core"
    }
    if {$inside} {
        fail "no .ends"
    }
    foreach {leg pair rail} $legs {
        if {![dict exists $legsFound $leg]} {
            fail "no metal resistor between $pair and $rail for leg $leg"
        }
    }
    return [join $output \n]\n
}

# the nets that a port or a device terminal reaches
proc ::core_netlist::reached {cards} {
    set nets [dict create]
    foreach card $cards {
        set words [regexp -all -inline {\S+} [string trim $card]]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            foreach net [lrange $words 2 end] {
                dict set nets $net 1
            }
        } elseif {[string match {[xr]*} $first]} {
            foreach word [lrange $words 1 end] {
                if {[string match *=* $word] || [string match sky130_fd_pr__* $word]} {
                    break
                }
                dict set nets $word 1
            }
        }
    }
    return $nets
}

proc ::core_netlist::diode {name nodes model parameters} {
    if {[llength $nodes] != 2} {
        fail "$name: [llength $nodes] of 2 diode terminals"
    }
    set perim [expr {[parameter $parameters perim $name] * 1e-6}]
    set area [expr {[parameter $parameters area $name] * 1e-12}]
    if {$perim < 0.1 || $area < 0.01} {
        fail "$name: perim $perim um and area $area um2 are no drawn diode in pm units"
    }
    return "$name [join $nodes] $model perim=[format_number $perim] area=[format_number $area]"
}

# one line for a group of equal fingers: the first finger's name, the mean junction
# geometry, so that m times it is the group's total
proc ::core_netlist::merged {group} {
    lassign $group name nodes model w l fingers
    set count [llength $fingers]
    set line "$name [join $nodes] $model"
    foreach key {ad as pd ps} {
        set sum 0.0
        foreach parameters $fingers {
            set sum [expr {$sum + [dict get $parameters $key]}]
        }
        append line " $key=[format_number [expr {$sum / $count}]]"
    }
    append line " w=[format_number $w] l=[format_number $l]"
    if {$count > 1} {
        append line " m=$count mult=$count"
    }
    return $line
}

# problems where a leg resistor of a written netlist carries less than its total, or is
# missing; empty when every leg carries at least its total
proc ::core_netlist::check_legs {netlistPath legPath} {
    variable legs
    set totals [read_legs $legPath]
    set problems {}
    set found [dict create]
    foreach card [cards [read_file $netlistPath]] {
        set trimmed [string trim $card]
        if {![string match -nocase r* $trimmed]} {
            continue
        }
        lassign [device $trimmed] name nodes model parameters
        foreach {leg pair rail} $legs {
            if {[lsort $nodes] ne [lsort [list $pair $rail]]} {
                continue
            }
            dict set found $leg 1
            if {![dict exists $parameters r]} {
                lappend problems "$name on leg $leg carries no r="
                continue
            }
            set value [number [dict get $parameters r] "$name r"]
            if {$value < [dict get $totals $leg] * (1.0 - 1e-6)} {
                lappend problems "$name on leg $leg carries $value ohm, under its total of [dict get $totals $leg]"
            }
        }
    }
    foreach {leg pair rail} $legs {
        if {![dict exists $found $leg]} {
            lappend problems "no resistor on leg $leg in $netlistPath"
        }
    }
    return $problems
}

# every leg total times a positive factor, for the runs with the path's uncertainty
proc ::core_netlist::scaled {totals factor} {
    set value [number $factor "leg scale"]
    if {$value <= 0} {
        fail "leg scale $factor is not positive"
    }
    dict map {leg ohms} $totals {expr {$ohms * $value}}
}

proc ::core_netlist::main {arguments} {
    if {[llength $arguments] < 3 || [llength $arguments] > 4} {
        puts stderr "usage: core_netlist.tcl MAGIC_NETLIST LEG_TOTALS OUTPUT ?LEG_SCALE?"
        return 2
    }
    lassign $arguments magicPath legPath outputPath factor
    if {[catch {
        set header "* written by scripts/core_netlist.tcl from $magicPath and $legPath"
        set totals [read_legs $legPath]
        if {$factor ne ""} {
            set totals [scaled $totals $factor]
            append header ", every leg at $factor times its total"
        }
        set text [write [read_file $magicPath] $totals]
        set channel [open $outputPath w]
        puts -nonewline $channel "$header\n$text"
        close $channel
    } message]} {
        puts stderr "core netlist: $message"
        return 1
    }
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::core_netlist::main $::argv]
}
