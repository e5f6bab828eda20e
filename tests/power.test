package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]

proc runPower {folder} {
    set code [catch {exec tclsh [file join $::root scripts power.tcl] $folder 2>@1} output]
    return [list $code [string trim $output]]
}

test power-hi-larger {the high range is the larger} -body {
    runPower [file join $cases power_hi_larger]
} -result {0 {power_mw = 19.500}}

test power-lo-larger {the low range is the larger} -body {
    runPower [file join $cases power_lo_larger]
} -result {0 {power_mw = 19.500}}

test power-garbled {a garbled value fails} -body {
    lindex [runPower [file join $cases power_garbled]] 0
} -result 1

test power-missing-range {a missing range fails} -body {
    lindex [runPower [file join $cases power_missing_lo]] 0
} -result 1

test power-missing-file {a missing file fails} -body {
    lindex [runPower [file join $cases no_such_folder]] 0
} -result 1
