#!/usr/bin/env tclsh

namespace eval ::diode_perimeter {
    variable minimum {esd_pad_pair 100.0 esd_core_pair 40.0}
    # in the flat extraction of the core a diode belongs to the pair whose line end it
    # touches
    variable flat {cavrin_core {pad esd_pad_pair core esd_core_pair}}
    variable devices {
        sky130_fd_pr__diode_pd2nw_05v5 pd2nw
        sky130_fd_pr__diode_pw2nd_05v5 pw2nd
    }
}

# card lines of a netlist: comments dropped, continuations joined, lower case
proc ::diode_perimeter::cards {text} {
    set cards {}
    foreach line [split [string map {\r {}} $text] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        regsub {\s[;$].*$} $line {} line
        if {[string index $line 0] eq "+"} {
            if {[llength $cards] > 0} {
                lset cards end "[lindex $cards end] [string range $line 1 end]"
            }
            continue
        }
        lappend cards [string tolower $line]
    }
    return $cards
}

# A bare value under 0.01 is read as metres, as an extracted netlist without the kit's
# scale writes it: no junction perimeter is under 0.01 um, and none reaches 1 cm. A "u"
# suffix is the SPICE micro, so 100u is 100e-6 m, which is 100 um.
proc ::diode_perimeter::micrometres {text} {
    if {![regexp {^(\d+\.?\d*|\.\d+)(e[+-]?\d+)?(u?)$} $text -> mantissa exponent suffix]} {
        error "garbled perimeter value \"$text\""
    }
    set value [expr {double("$mantissa$exponent")}]
    if {$suffix eq "" && $value < 0.01} {
        return [expr {$value * 1e6}]
    }
    return $value
}

# cell -> kind -> perimeters in um, for every diode in the checked cells; an unreadable
# instance goes to the caller's problems and stands as "unknown"
proc ::diode_perimeter::scan {path problemsName} {
    upvar 1 $problemsName problems
    variable minimum
    variable devices
    variable flat
    if {[catch {open $path r} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel

    set found {}
    set cell ""
    foreach card [cards $text] {
        regsub -all {\s*=\s*} $card {=} card
        set words [regexp -all -inline {\S+} $card]
        switch -- [lindex $words 0] {
            .subckt {
                set cell [lindex $words 1]
                if {[dict exists $minimum $cell]} {
                    dict set found $cell {}
                }
                if {[dict exists $flat $cell]} {
                    foreach pair [dict values [dict get $flat $cell]] {
                        dict set found $pair {}
                    }
                }
                continue
            }
            .ends {
                set cell ""
                continue
            }
        }
        if {![string match {[xd]*} [lindex $words 0]]} {
            continue
        }
        set kind ""
        foreach word $words {
            if {[dict exists $devices $word]} {
                set kind [dict get $devices $word]
            }
        }
        if {$kind eq ""} {
            continue
        }
        set owner $cell
        if {[dict exists $flat $cell]} {
            set owner ""
            foreach {net pair} [dict get $flat $cell] {
                if {$net in [lrange $words 1 2]} {
                    set owner $pair
                }
            }
            if {$owner eq ""} {
                lappend problems "$path: $cell [lindex $words 0] touches neither line end"
                continue
            }
        }
        if {![dict exists $minimum $owner]} {
            continue
        }
        set perimeter ""
        foreach word $words {
            if {[regexp {^(?:perim|pj)=(.*)$} $word -> value]} {
                set perimeter $value
            }
        }
        set instance [lindex $words 0]
        if {$perimeter eq ""} {
            lappend problems "$path: $owner $instance has no perim= or pj="
            set microns unknown
        } elseif {[catch {micrometres $perimeter} microns]} {
            lappend problems "$path: $owner $instance: $microns"
            set microns unknown
        }
        dict update found $owner entry {
            dict lappend entry $kind $microns
        }
    }
    return $found
}

# problems found in the files, empty when every checked diode is wide enough; diodes of one
# kind in a cell add up, because a drawn stripe array can extract as several devices
proc ::diode_perimeter::check {paths} {
    variable minimum
    variable devices
    set problems {}
    set seen {}
    set unread 0
    foreach path $paths {
        if {[catch {scan $path problems} found]} {
            lappend problems $found
            set unread 1
            continue
        }
        dict for {cell kinds} $found {
            dict set seen $cell 1
            set least [dict get $minimum $cell]
            foreach kind [dict values $devices] {
                if {![dict exists $kinds $kind]} {
                    lappend problems "$path: $cell has no $kind diode"
                    continue
                }
                set perimeters [dict get $kinds $kind]
                if {"unknown" in $perimeters} {
                    continue
                }
                set total [::tcl::mathop::+ {*}$perimeters]
                if {$total < $least} {
                    lappend problems [format "%s: %s %s perimeter %.4g um is under %.4g um" \
                        $path $cell $kind $total $least]
                }
            }
        }
    }
    # an unread file may hold the missing cell, so only its own problem is reported
    foreach cell [dict keys $minimum] {
        if {!$unread && ![dict exists $seen $cell]} {
            lappend problems "no .subckt $cell in [join $paths {, }]"
        }
    }
    return $problems
}

proc ::diode_perimeter::main {arguments} {
    if {[llength $arguments] == 0} {
        puts stderr "usage: diode_perimeter.tcl NETLIST..."
        return 2
    }
    set problems [check $arguments]
    foreach problem $problems {
        puts stderr "diode perimeter: $problem"
    }
    if {[llength $problems] > 0} {
        return 1
    }
    puts "diode perimeter: pad diodes at least 100 um, core diodes at least 40 um"
    return 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::diode_perimeter::main $::argv]
}
