#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rf.tcl]

if {[catch {
    if {[llength $argv] > 1} {
        rf::fail "usage: power.tcl ?run_folder?"
    }
    set powers [rf::read_named [file join [rf::run_folder $argv] power.txt]]
    foreach range {hi lo} {
        if {![dict exists $powers power_${range}_mw]} {
            rf::fail "power.txt has no power_${range}_mw"
        }
    }
    set figures [dict create power_mw [tcl::mathfunc::max [dict get $powers power_hi_mw] [dict get $powers power_lo_mw]]]
} message]} {
    puts stderr "power: $message"
    exit 1
}

rf::print_figures $figures
