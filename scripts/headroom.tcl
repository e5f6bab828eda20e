#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rf.tcl]

if {[catch {
    if {[llength $argv] > 1} {
        rf::fail "usage: headroom.tcl ?run_folder?"
    }
    set margins [rf::read_named [file join [rf::run_folder $argv] headroom.txt]]
    set least [tcl::mathfunc::min {*}[dict values $margins]]
    set figures [dict create headroom_min_mv [expr {1e3 * $least}]]
} message]} {
    puts stderr "headroom: $message"
    exit 1
}

rf::print_figures $figures
