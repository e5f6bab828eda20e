#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rf.tcl]

if {[catch {
    if {[llength $argv] > 1} {
        rf::fail "usage: sparam.tcl ?run_folder?"
    }
    set folder [rf::run_folder $argv]
    set figures [dict merge \
        [rf::sparam_figures [file join $folder sparam_hi.txt] hi] \
        [rf::sparam_figures [file join $folder sparam_lo.txt] lo]]
} message]} {
    puts stderr "sparam: $message"
    exit 1
}

rf::print_figures $figures
