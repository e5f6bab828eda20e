package require tcltest

namespace eval ::diode_perimeter::test {
    variable here [file dirname [file normalize [info script]]]
    variable script [file join $here diode_perimeter.tcl]
    source $script

    proc case {name} {
        variable here
        return [file join $here cases perimeter_$name.spice]
    }

    # exit code and the first line printed, from a separate tclsh
    proc run {args} {
        variable script
        set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
        set status 0
        if {$code} {
            set status [lindex [dict get $options -errorcode] end]
        }
        return [list $status [lindex [split $output \n] 0]]
    }

    ::tcltest::test unit-plain {a bare value is micrometres} -body {
        ::diode_perimeter::micrometres 100
    } -result 100.0 -match exact

    ::tcltest::test unit-micro {a u suffix is micrometres} -body {
        ::diode_perimeter::micrometres 39u
    } -result 39.0 -match exact

    ::tcltest::test unit-metres {a bare value under 0.01 is metres} -body {
        ::diode_perimeter::micrometres 1.2e-4
    } -result 120.0 -match exact

    ::tcltest::test unit-garbled {a value with a letter in it is refused} -body {
        ::diode_perimeter::micrometres 1o0
    } -returnCodes error -result {garbled perimeter value "1o0"} -match exact

    ::tcltest::test unit-negative {a negative value is refused} -body {
        ::diode_perimeter::micrometres -100
    } -returnCodes error -result {garbled perimeter value "-100"} -match exact

    ::tcltest::test pass-pair {both pairs at their limits pass} -body {
        ::diode_perimeter::check [list [case pass]]
    } -result {} -match exact

    ::tcltest::test pass-metres {an extraction in metres is read in micrometres} -body {
        ::diode_perimeter::check [list [case metres]]
    } -result {} -match exact

    ::tcltest::test fail-pad99 {a pd2nw pad diode at 99 um fails} -body {
        ::diode_perimeter::check [list [case pad99]]
    } -result [list "[case pad99]: esd_pad_pair pd2nw perimeter 99 um is under 100 um"] -match exact

    ::tcltest::test fail-pad99-other {a pw2nd pad diode at 99 um fails} -body {
        ::diode_perimeter::check [list [case pad99_pw2nd]]
    } -result [list "[case pad99_pw2nd]: esd_pad_pair pw2nd perimeter 99 um is under 100 um"] -match exact

    ::tcltest::test fail-core39 {a core diode at 39 um fails} -body {
        ::diode_perimeter::check [list [case core39]]
    } -result [list "[case core39]: esd_core_pair pw2nd perimeter 39 um is under 40 um"] -match exact

    ::tcltest::test flat-sums {a flat core extraction sums each pair's stripes, 39 um of core pw2nd fails} -body {
        ::diode_perimeter::check [list [case flat]]
    } -result [list "[case flat]: esd_core_pair pw2nd perimeter 39 um is under 40 um"] -match exact

    ::tcltest::test flat-stray {a diode on neither line end fails} -body {
        ::diode_perimeter::check [list [case flat_stray]]
    } -result [list "[case flat_stray]: cavrin_core d9 touches neither line end"] -match exact

    ::tcltest::test fail-missing-file {a missing file fails} -body {
        ::diode_perimeter::check [list [case absent]]
    } -result [list "cannot read [case absent]"] -match exact

    ::tcltest::test fail-garbled {a garbled value fails} -body {
        ::diode_perimeter::check [list [case garbled]]
    } -result [list "[case garbled]: esd_pad_pair xdp1: garbled perimeter value \"1o0\""] -match exact

    ::tcltest::test fail-no-perimeter {a diode with no perimeter fails} -body {
        ::diode_perimeter::check [list [case noperim]]
    } -result [list "[case noperim]: esd_pad_pair xdp1 has no perim= or pj="] -match exact

    ::tcltest::test fail-missing-cell {a missing cell fails} -body {
        ::diode_perimeter::check [list [case nocore]]
    } -result [list "no .subckt esd_core_pair in [case nocore]"] -match exact

    ::tcltest::test command-pass {the command passes the real netlists with exit 0} -body {
        run [file join $here .. netlist esd_pad_pair.spice] [file join $here .. netlist esd_core_pair.spice]
    } -result {0 {diode perimeter: pad diodes at least 100 um, core diodes at least 40 um}} -match exact

    ::tcltest::test command-fail {the command exits 1 on a short diode} -body {
        run [case pass] [case pad99]
    } -result "1 {diode perimeter: [case pad99]: esd_pad_pair pd2nw perimeter 99 um is under 100 um}" -match exact

    ::tcltest::test command-missing {the command exits 1 on a missing file} -body {
        run [case absent]
    } -result "1 {diode perimeter: cannot read [case absent]}" -match exact

    ::tcltest::test command-usage {the command refuses no arguments} -body {
        run
    } -result {2 {usage: diode_perimeter.tcl NETLIST...}} -match exact
}

::tcltest::cleanupTests
