package require tcltest
namespace import -force ::tcltest::*

namespace eval ::esd_start::test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases esd_start]
    variable script [file join $here .. scripts esd_start.tcl]
    source $script

    proc start {name} {
        variable cases
        ::esd_start::start_max [file join $cases $name]
    }

    # the false start of the ND deck without uic: VSS at 0.65 V, g at 0.12 V
    ::tcltest::test esd-start-false {a false start reads the floating rail, not a current} -body {
        start false_start.txt
    } -result {0.65 v(vss)}

    ::tcltest::test esd-start-worst-last {the worst node last and negative, a larger value after the hold} -body {
        start worst_last.txt
    } -result {0.002 v(xdut.xcore.a_1#)}

    ::tcltest::test esd-start-worst-first {the worst node first} -body {
        start worst_first.txt
    } -result {0.002 v(xdut.xcore.a_1#)}

    ::tcltest::test esd-start-command {the command prints the figure from SIGNOFF_DIR} -body {
        set env(SIGNOFF_DIR) $cases
        set code [catch {exec [info nameofexecutable] $script false_start.txt 2>@1} output]
        unset env(SIGNOFF_DIR)
        list $code [lindex [split $output \n] 0]
    } -result {0 {start_max_v = 6.500000e-01}}

    ::tcltest::test esd-start-missing {a missing file fails} -body {
        start no_such.txt
    } -returnCodes error -match glob -result {cannot read *no_such.txt}

    ::tcltest::test esd-start-command-missing {the command fails on a missing file} -body {
        catch {exec [info nameofexecutable] $script [file join $cases no_such.txt] 2>@1} output
    } -result 1

    ::tcltest::test esd-start-garbled {a garbled value fails} -body {
        start garbled.txt
    } -returnCodes error -match glob -result {*point 1: garbled value '1.0e-O3'}

    ::tcltest::test esd-start-no-hold-end {a run with no point at 5 ns fails} -body {
        start no_hold_end.txt
    } -returnCodes error -match glob -result {*no time point at the end of the hold (5.0 ns)}

    ::tcltest::test esd-start-short {fewer values than the header counts fail} -body {
        start short.txt
    } -returnCodes error -match glob -result {*values for 3 points of 3 variables}

    ::tcltest::test esd-start-no-node {a file with no node voltage fails} -body {
        start no_node.txt
    } -returnCodes error -match glob -result {*no node voltage}

    ::tcltest::test esd-start-complex {complex data is refused} -body {
        start complex.txt
    } -returnCodes error -match glob -result {*flags 'complex', only real data is read}
}
