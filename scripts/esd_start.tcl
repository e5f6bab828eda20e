#!/usr/bin/env tclsh
# start check of the unpowered ESD decks: the largest magnitude over every node
# voltage at the end of the 5 ns hold, read from ngspice's ascii raw file

namespace eval ::esd_start {
    variable hold 5e-9
    # the hold's end must be a time point of the run, which the zap's pwl corner makes
    variable slack 1e-15
}

proc ::esd_start::fail {message} {
    return -code error -errorcode {ESD START} $message
}

proc ::esd_start::number {field where} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
        fail "$where: garbled value '$field'"
    }
    return [expr {double($field)}]
}

# header fields, the variable table and the values of an ascii raw file
proc ::esd_start::read_raw {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set count ""
    set points ""
    set index 0
    set total [llength $lines]
    while {$index < $total} {
        set line [lindex $lines $index]
        incr index
        if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
            fail "$path: flags '[string trim $flags]', only real data is read"
        }
        regexp {^No\. Variables:\s*(\S+)} $line -> count
        regexp {^No\. Points:\s*(\S+)} $line -> points
        if {$line eq "Variables:"} break
    }
    if {![string is integer -strict $count] || $count < 2} {
        fail "$path: no variable count"
    }
    if {![string is integer -strict $points] || $points < 1} {
        fail "$path: no point count"
    }

    set names {}
    set kinds {}
    for {set k 0} {$k < $count} {incr k} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        incr index
        if {[llength $fields] != 3 || [lindex $fields 0] != $k} {
            fail "$path: variable $k unreadable"
        }
        lappend names [lindex $fields 1]
        lappend kinds [lindex $fields 2]
    }
    if {[lindex $names 0] ne "time"} {
        fail "$path: the first variable is [lindex $names 0], not time"
    }
    if {[lindex $lines $index] ne "Values:"} {
        fail "$path: no Values section after the variables"
    }
    incr index

    # each point is its index and the time, then one line for each other variable
    set rows {}
    set fields {}
    foreach line [lrange $lines $index end] {
        lappend fields {*}[regexp -all -inline {\S+} $line]
    }
    set width [expr {$count + 1}]
    if {[llength $fields] != $points * $width} {
        fail "$path: [llength $fields] values for $points points of $count variables"
    }
    for {set p 0} {$p < $points} {incr p} {
        set row [lrange $fields [expr {$p * $width}] [expr {($p + 1) * $width - 1}]]
        if {[lindex $row 0] ne $p} {
            fail "$path: point $p is numbered [lindex $row 0]"
        }
        set values {}
        foreach field [lrange $row 1 end] {
            lappend values [number $field "$path point $p"]
        }
        lappend rows $values
    }
    return [list $names $kinds $rows]
}

# largest |v| over the voltage variables at the hold's end, and the node that has it
proc ::esd_start::start_max {path} {
    variable hold
    variable slack
    lassign [read_raw $path] names kinds rows

    set chosen ""
    foreach values $rows {
        if {[lindex $values 0] <= $hold + $slack} {
            set chosen $values
        }
    }
    if {$chosen eq "" || abs([lindex $chosen 0] - $hold) > $slack} {
        fail "$path: no time point at the end of the hold ([expr {$hold * 1e9}] ns)"
    }

    set largest -1.0
    set node ""
    foreach name $names kind $kinds value $chosen {
        if {$kind ne "voltage"} continue
        if {abs($value) > $largest} {
            set largest [expr {abs($value)}]
            set node $name
        }
    }
    if {$node eq ""} {
        fail "$path: no node voltage"
    }
    return [list $largest $node]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 1} {
            ::esd_start::fail "usage: esd_start.tcl raw_file (relative to SIGNOFF_DIR when set)"
        }
        set path [lindex $argv 0]
        if {[file pathtype $path] ne "absolute" && [info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
            set path [file join $env(SIGNOFF_DIR) $path]
        }
        lassign [::esd_start::start_max $path] largest node
    } message]} {
        puts stderr "esd_start: $message"
        exit 1
    }
    puts [format "start_max_v = %.6e" $largest]
    puts "start_max_v comes from $node"
}
