package require tcltest
namespace import ::tcltest::*

namespace eval ::rftest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

# Runs scripts/NAME.tcl on a case folder and returns {exit_code output},
# with stderr folded into the output.
proc ::rftest::run {name folder args} {
    variable root
    variable cases
    set command [list [info nameofexecutable] [file join $root scripts $name.tcl]]
    if {$folder ne ""} {
        lappend command [file join $cases $folder]
    }
    set code 0
    if {[catch {exec {*}$command {*}$args 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
    }
    list $code $output
}

proc ::rftest::figures {name folder args} {
    lassign [run $name $folder {*}$args] code output
    if {$code != 0} {
        return -code error "$name exited with $code: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

proc ::rftest::within {figures name target tolerance} {
    set value [dict get $figures $name]
    if {abs($value - $target) <= $tolerance} {
        return ok
    }
    return "$name $value, not $target within $tolerance"
}

# a run that fails must exit non-zero and print no figure
proc ::rftest::refused {name folder} {
    lassign [run $name $folder] code output
    if {$code == 0} {
        return "exit 0"
    }
    if {[regexp -line {^\w+ = } $output]} {
        return "printed a figure: $output"
    }
    return refused
}

namespace eval ::rftest {

    # known answers

    test sparam-pad {3 dB pad on hi and 6 dB pad on lo, simulated} -body {
        set figures [figures sparam rf_pad]
        list [within $figures gain_hi_db -3.0 0.05] \
            [within $figures mu_min_hi 2.0 0.02] \
            [expr {[dict get $figures s11_max_hi_db] < -40}] \
            [within $figures gain_lo_db -6.0 0.05] \
            [within $figures mu_min_lo 3.98 0.04]
    } -result {ok ok 1 ok ok}

    test noise-pad {3 dB pad from 50 ohm at 290 K reads 3 dB} -setup {
        set saved [array get ::env NOISE_RS]
        array unset ::env NOISE_RS
    } -body {
        within [figures noise rf_pad] nf_db 3.0 0.05
    } -cleanup {
        array set ::env $saved
    } -result ok

    test noise-source-resistance {25 ohm in place of 50 doubles F} -setup {
        set saved [array get ::env NOISE_RS]
        set ::env(NOISE_RS) 25
    } -body {
        list [within [figures noise rf_pad] nf_db 6.01 0.05] \
            [within [figures noise rf_pad 25] nf_db 6.01 0.05]
    } -cleanup {
        unset ::env(NOISE_RS)
        array set ::env $saved
    } -result {ok ok}

    test sparam-run-folder {the run folder can come from SIGNOFF_DIR} -setup {
        set saved [array get ::env SIGNOFF_DIR]
        set ::env(SIGNOFF_DIR) [file join $cases rf_pad]
    } -body {
        within [figures sparam ""] gain_hi_db -3.0 0.05
    } -cleanup {
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
    } -result ok

    # S11 of 0.5 and 0.4 at one band edge, larger values just outside it;
    # S21 of 4 and 1.25 at 2 GHz; least mu of 1.2 and 1.4 at one end

    foreach order {first last} {
        test sparam-s11-worst-$order "worst S11 is the $order point of the band" -body {
            set figures [figures sparam rf_worst_$order]
            list [within $figures s11_max_hi_db -6.021 0.001] \
                [within $figures s11_max_lo_db -7.959 0.001]
        } -result {ok ok}

        test sparam-mu-least-$order "least mu is the $order point of the sweep" -body {
            set figures [figures sparam rf_worst_$order]
            list [within $figures mu_min_hi 1.2 0.001] \
                [within $figures mu_min_lo 1.4 0.001]
        } -result {ok ok}

        test sparam-gain-$order "S21 is read at 2 GHz" -body {
            set figures [figures sparam rf_worst_$order]
            list [within $figures gain_hi_db 12.041 0.001] \
                [within $figures gain_lo_db 1.938 0.001]
        } -result {ok ok}
    }

    # S22 of 0.3 and 0.25 at one band edge, none outside the band
    foreach order {first last} {
        test sparam-s22-worst-$order "worst S22 is the $order point of the band" -body {
            set figures [figures sparam rf_worst_$order]
            list [within $figures s22_max_hi_db -10.458 0.001] \
                [within $figures s22_max_lo_db -12.041 0.001]
        } -result {ok ok}
    }

    # S12 of 0.2 and 0.3 at one band edge, 0.5 just outside the band
    foreach order {first last} {
        test sparam-s12-worst-$order "worst S12 is the $order point of the band" -body {
            set figures [figures sparam rf_s12_$order]
            list [within $figures s12_max_hi_db -13.979 0.001] \
                [within $figures s12_max_lo_db -10.458 0.001]
        } -result {ok ok}
    }

    foreach folder {s12_garbled s12_columns} {
        test sparam-refuses-$folder "sparam fails on the $folder case" -body {
            refused sparam rf_$folder
        } -result refused
    }

    # S11 at 2 GHz: 0.2 at 170 degrees, and 0.1 at 160 degrees
    test sparam-s11-centre {S11 at 2 GHz with its real and imaginary parts} -body {
        set figures [figures sparam rf_worst_first]
        list [within $figures s11_2ghz_hi_db -13.979 0.001] \
            [within $figures s11_2ghz_hi_re -0.197 0.001] \
            [within $figures s11_2ghz_hi_im 0.035 0.001] \
            [within $figures s11_2ghz_lo_db -20.0 0.001] \
            [within $figures s11_2ghz_lo_re -0.094 0.001] \
            [within $figures s11_2ghz_lo_im 0.034 0.001]
    } -result {ok ok ok ok ok ok}

    # S11 = S22 = j0.5 gives 1.5 and S11 = S22 = 0.5 gives 1.0, with
    # S12 = S21 = 0.5. A lost conjugate or a wrong sign in D moves both.
    test sparam-mu-reflect {mu with reflection at both ports} -body {
        set figures [figures sparam rf_reflect]
        list [within $figures mu_min_hi 1.5 0.001] \
            [within $figures mu_min_lo 1.0 0.001]
    } -result {ok ok}

    # broken inputs

    foreach folder {missing garbled short no_2ghz nan unordered} {
        test sparam-refuses-$folder "sparam fails on the $folder case" -body {
            refused sparam rf_$folder
        } -result refused
    }

    foreach folder {missing garbled short no_2ghz nan} {
        test noise-refuses-$folder "noise fails on the $folder case" -body {
            refused noise rf_$folder
        } -result refused
    }
}

namespace delete ::rftest

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    cleanupTests
}
