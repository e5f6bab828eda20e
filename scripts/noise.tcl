#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rf.tcl]

if {[catch {
    if {[llength $argv] > 2} {
        rf::fail "usage: noise.tcl ?run_folder? ?source_ohms?"
    }
    set folder [rf::run_folder [lrange $argv 0 0]]

    # source resistance: second argument, else NOISE_RS, else 50 ohm
    set resistance 50.0
    if {[llength $argv] == 2} {
        set resistance [lindex $argv 1]
    } elseif {[info exists env(NOISE_RS)] && $env(NOISE_RS) ne ""} {
        set resistance $env(NOISE_RS)
    }
    set resistance [rf::number $resistance "source resistance"]
    if {$resistance <= 0} {
        rf::fail "source resistance $resistance is not positive"
    }

    set figures [dict create nf_db [rf::nf_figure [file join $folder noise.txt] $resistance]]
} message]} {
    puts stderr "noise: $message"
    exit 1
}

rf::print_figures $figures
