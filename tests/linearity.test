package require tcltest
namespace import -force ::tcltest::*

namespace eval ::lineartest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
    variable script [file join $root scripts linearity.tcl]
    source [file join $cases linearity_case.tcl]

    # the script's procedures in an interpreter of their own
    variable child [interp create]
    $child eval [list source $script]
}

proc ::lineartest::call {args} {
    variable child
    $child eval $args
}

# a sine of the given amplitude and phase, with any extra terms, on steps of 3 and
# 4.5 ps that start off the cycle grid
proc ::lineartest::record {amplitude phase {extra 0.0}} {
    set omega [expr {2.0 * acos(-1) * 2e9}]
    set times {}
    set values {}
    set time 3.3e-11
    set count 0
    while {$time < 21.2e-9} {
        lappend times $time
        lappend values [expr {$amplitude * sin($omega * $time + $phase) + [expr $extra]}]
        set time [expr {$time + ([incr count] % 2 ? 3e-12 : 4.5e-12)}]
    }
    list $times $values
}

proc ::lineartest::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Runs scripts/linearity.tcl on a folder and returns {exit_code output}.
proc ::lineartest::run {folder} {
    variable script
    set code [catch {exec [info nameofexecutable] $script $folder 2>@1} output]
    list $code $output
}

proc ::lineartest::figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return ""
    }
    return $value
}

# Writes the folder from a table of tests/cases and runs the script on it.
proc ::lineartest::runTable {case {drop ""}} {
    variable cases
    set folder [::tcltest::makeDirectory linearity_$case]
    writeLinearityCase [file join $cases linearity_$case table.txt] $folder
    if {$drop ne ""} {
        file delete [file join $folder $drop]
    }
    set result [run $folder]
    file delete -force $folder
    return $result
}

# a failure exits non-zero and prints no figure
proc ::lineartest::refused {result pattern} {
    lassign $result code output
    if {$code == 0} {
        return "exit 0"
    }
    if {[regexp -line {^\w+ = } $output]} {
        return "printed a figure: $output"
    }
    if {![string match $pattern $output]} {
        return "message: $output"
    }
    return refused
}

namespace eval ::lineartest {

    # fundamental

    test linearity-sine {amplitude and phase of a pure sine} -body {
        lassign [call linearity::fundamental {*}[record 0.3 0.7]] re im
        list [near [expr {hypot($re, $im)}] 0.3 3e-4] [near [expr {atan2($im, $re)}] [expr {0.7 - acos(-1) / 2}] 1e-3]
    } -result {1 1}

    test linearity-sine-sign {a sine of the opposite sign turns by half a cycle} -body {
        lassign [call linearity::fundamental {*}[record -0.3 0.7]] re im
        near [expr {atan2($im, $re)}] [expr {0.7 + acos(-1) / 2}] 1e-3
    } -result 1

    test linearity-third-harmonic {a large third harmonic and an offset stay out of the fundamental} -body {
        set omega [expr {2.0 * acos(-1) * 2e9}]
        lassign [call linearity::fundamental {*}[record 0.3 0.7 {0.15 * sin(3.0 * $omega * $time + 0.2) + 0.05}]] re im
        list [near [expr {hypot($re, $im)}] 0.3 3e-4] [near [expr {atan2($im, $re)}] [expr {0.7 - acos(-1) / 2}] 1e-3]
    } -result {1 1}

    test linearity-short-record {a record under 20 whole cycles fails} -body {
        lassign [record 0.3 0.7] times values
        catch {call linearity::fundamental [lrange $times 0 1500] [lrange $values 0 1500]} message
        set message
    } -match glob -result {*fewer than 20*}

    # compression point: 1 dB under 10 dB is reached halfway between -15 and -10 dBm

    variable table {{-40 10.0} {-20 9.8} {-15 9.5} {-10 8.5} {-5 6.0}}
    test linearity-p1db-rising {a table in rising order of power} -body {
        call linearity::compression $table test
    } -result {10.0 -12.5}

    test linearity-p1db-falling {the same table in falling order} -body {
        call linearity::compression [lreverse $table] test
    } -result {10.0 -12.5}

    test linearity-p1db-first-fall {the first fall of 1 dB counts, not a later one} -body {
        call linearity::compression {{-40 10.0} {-20 8.0} {-15 9.5} {-10 8.5}} test
    } -result {10.0 -30.0}

    test linearity-p1db-never {a gain that never falls 1 dB fails} -body {
        catch {call linearity::compression {{-40 10.0} {-20 9.8} {-10 9.1}} test} message
        set message
    } -match glob -result {*never falls 1 dB*up to -10 dBm}

    test linearity-p1db-no-reference {a lowest power above -40 dBm fails} -body {
        catch {call linearity::compression {{-30 10.0} {-20 9.8} {-10 8.5}} test} message
        set message
    } -match glob -result {*above the small-signal point*}

    test linearity-p1db-repeated {two runs at one power fail} -body {
        catch {call linearity::compression {{-40 10.0} {-20 9.8} {-20 9.7} {-10 8.5}} test} message
        set message
    } -match glob -result {*two runs at -20*}

    # whole script on synthetic runs: 1 dB under 14 dB between -17 and -15 dBm (hi),
    # 1 dB under 0.5 dB between -14 and -12 dBm (lo)

    foreach case {crossing crossing_descending} {
        test linearity-$case "figures of the $case case" -body {
            lassign [runTable $case] code output
            list $code [near [figure $output gain_hi_db] 14.0 0.002] [near [figure $output p1db_hi_dbm] -16.333 0.002] \
                [near [figure $output gain_lo_db] 0.5 0.002] [near [figure $output p1db_lo_dbm] -13.143 0.002]
        } -result {0 1 1 1 1}
    }

    test linearity-flat {a range that never compresses fails} -body {
        refused [runTable flat] {*lo range: the gain never falls 1 dB*}
    } -result refused

    test linearity-power-off {a source that missed its alter fails} -body {
        refused [runTable power_off] {*run_2.txt: source power -40.0* dBm where linearity.txt names -20.0 dBm*}
    } -result refused

    test linearity-one-run-missing {a run that the index names and the folder lacks fails} -body {
        refused [runTable crossing run_3.txt] {*cannot read*run_3.txt*}
    } -result refused

    # hand-made folders

    test linearity-garbled {a garbled run fails} -body {
        refused [run [file join $cases linearity_garbled]] {*garbled field '1.2x000000e-02'*}
    } -result refused

    test linearity-missing-runs {an index without its runs fails} -body {
        refused [run [file join $cases linearity_missing_run]] {*cannot read*}
    } -result refused

    test linearity-no-title {an index without its title line fails} -body {
        refused [run [file join $cases linearity_no_title]] {*title line*}
    } -result refused

    test linearity-no-folder {a missing run folder fails} -body {
        refused [run [file join $cases no_such_folder]] {*does not exist*}
    } -result refused
}

interp delete $::lineartest::child
namespace delete ::lineartest

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    cleanupTests
}
