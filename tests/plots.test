package require tcltest
namespace import -force ::tcltest::*

namespace eval ::plotstest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable script [file join $root scripts plots.tcl]
}

source $::plotstest::script

proc ::plotstest::run {args} {
    variable script
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code $output
}

proc ::plotstest::rounded {values} {
    lmap value $values {format %.4f $value}
}

proc ::plotstest::row_at {rows first} {
    foreach row $rows {
        if {abs([lindex $row 0] - $first) < 1e-9} {
            return [rounded $row]
        }
    }
    error "no row at $first"
}

namespace eval ::plotstest {

    # Smith mapping

    test plots-reflection {normalised impedances land where the chart puts them} -body {
        lmap impedance {{1 0} {0 0} {2 0} {0.5 0} {1 1} {1 -1} {0 1}} {
            rounded [plots::reflection $impedance]
        }
    } -result {{0.0000 0.0000} {-1.0000 0.0000} {0.3333 0.0000} {-0.3333 0.0000} {0.2000 0.4000} {0.2000 -0.4000} {0.0000 1.0000}}

    test plots-smith-grid {the grid stays on or inside the unit circle, which comes first} -body {
        set lines [plots::smith_grid]
        set outside 0
        foreach line $lines {
            foreach point $line {
                if {hypot([lindex $point 0], [lindex $point 1]) > 1.0 + 1e-9} {
                    incr outside
                }
            }
        }
        set rim [lmap point [lindex $lines 0] {format %.6f [expr {hypot([lindex $point 0], [lindex $point 1])}]}]
        list $outside [lsort -unique $rim]
    } -result {0 1.000000}

    # series with known answers

    test plots-sparam-series {S11 of 0.5 and j0.25, S21 of 4 and 1, at 2 GHz} -body {
        set folder [file join $cases plots_run spec sparam tt]
        list [row_at [plots::sparam_series [rf::read_sparam [file join $folder sparam_hi.txt]]] 2.0] \
            [row_at [plots::sparam_series [rf::read_sparam [file join $folder sparam_lo.txt]]] 2.0]
    } -result {{2.0000 0.5000 0.0000 -6.0206 12.0412} {2.0000 0.0000 0.2500 -12.0412 0.0000}}

    test plots-nf-series {noise factors of 2 at 2 GHz and 1.5 at 1 GHz} -body {
        set rows [plots::nf_series [file join $cases plots_run spec noise tt noise.txt] 50.0]
        list [row_at $rows 2.0] [row_at $rows 1.0]
    } -result {{2.0000 3.0103} {1.0000 1.7609}}

    test plots-nf-series-low {a noise factor under one fails} -body {
        plots::nf_series [file join $cases plots_run spec noise tt noise.txt] 200.0
    } -returnCodes error -match glob -result {*below one}

    test plots-zap-ps {the PS zap is plotted as written, time in ns} -body {
        set rows [plots::zap_series [file join $cases plots_run spec esd_ps tt_temp_85 esd_ps.txt] 1]
        list [row_at $rows 2.0] [rounded [list [plots::peak $rows 1] [plots::peak $rows 2]]]
    } -result {{2.0000 2.5000 1.2000} {2.5000 1.2000}}

    test plots-zap-nd {the ND zap is plotted as VDD minus each node} -body {
        set rows [plots::zap_series [file join $cases plots_run spec esd_nd tt_temp_85 esd_nd.txt] -1]
        list [row_at $rows 2.0] [rounded [list [plots::peak $rows 1] [plots::peak $rows 2]]]
    } -result {{2.0000 2.9000 1.3000} {2.9000 1.3000}}

    test plots-zap-skew {time columns that disagree fail} -body {
        plots::zap_series [file join $cases plots_zap_skew.txt] 1
    } -returnCodes error -match glob -result {*time columns disagree}

    foreach {order rows} {first {{1 3.0 0} {2 1.0 0}} last {{1 1.0 0} {2 3.0 0}}} {
        test plots-peak-$order "the peak is the $order row" -body {
            plots::peak $rows 1
        } -result 3.0
    }

    test plots-netlist {the title follows the core's netlist} -body {
        list [plots::netlist_of [file join $cases plots_run spec sparam tt]] \
            [plots::netlist_of [file join $cases plots_schematic]]
    } -result {{extracted core} {core schematic}}

    test plots-netlist-missing {a run folder without its cell listing fails} -body {
        plots::netlist_of [file join $cases plots_run spec]
    } -returnCodes error -match glob -result {cannot read *cells.spice}

    # the script on whole run folders

    test plots-missing-run {a missing run folder fails} -setup {
        set pngs [makeDirectory plots_missing]
    } -body {
        run [file join $cases no_such_run] $pngs
    } -cleanup {
        removeDirectory plots_missing
    } -match glob -result {1 {plots: run folder * does not exist}}

    test plots-garbled {a garbled S-parameter file fails and draws nothing} -setup {
        set pngs [makeDirectory plots_garbled]
    } -body {
        list {*}[run [file join $cases plots_garbled] $pngs] [glob -nocomplain -directory $pngs *]
    } -cleanup {
        removeDirectory plots_garbled
    } -match glob -result {1 {plots: sparam_hi.txt line 4: garbled field '5.0e-O1'} {}}

    test plots-usage {no picture folder fails} -body {
        lindex [run [file join $cases plots_run]] 0
    } -result 1

    test plots-draw {every picture is written as a PNG} -setup {
        set pngs [makeDirectory plots_draw]
    } -body {
        lassign [run [file join $cases plots_run] $pngs] code output
        set written {}
        foreach png [lsort [glob -nocomplain -directory $pngs *.png]] {
            set channel [open $png rb]
            if {[read $channel 4] eq "\x89PNG"} {
                lappend written [file tail $png]
            }
            close $channel
        }
        list $code $written
    } -cleanup {
        removeDirectory plots_draw
    } -result {0 {plot_esd_nd.png plot_esd_ps.png plot_nf_db.png plot_s11_db.png plot_s11_smith.png plot_s21_db.png}}
}

namespace delete ::plotstest

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    cleanupTests
}
