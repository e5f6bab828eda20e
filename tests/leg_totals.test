package require tcltest
namespace import -force ::tcltest::*

namespace eval ::leg_totals::test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases legs]
    variable script [file join $here .. scripts leg_totals.tcl]
    source $script

    # the hand-made case in a scratch folder, with one file replaced or removed
    proc edited {name text} {
        variable cases
        set folder [::tcltest::makeDirectory legs_edited]
        foreach path [glob -directory $cases *] {
            file copy -force $path $folder
        }
        set target [file join $folder $name]
        if {$text eq ""} {
            file delete $target
        } else {
            set channel [open $target w]
            puts -nonewline $channel $text
            close $channel
        }
        return $folder
    }

    proc text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    proc rounded {totals} {
        set result {}
        dict for {leg ohms} $totals {
            lappend result $leg [format %.4f $ohms]
        }
        return $result
    }

    # counted by hand from tests/cases/legs: for vddp, 840/4 + 23/2 on the p+ stripe,
    # 280/8 + 23/4 on the n-tap, 15/5 + 8/4 + 8/2 and 15/10 + 8/5 + 8/5 of vias,
    # 0.056 x 10/20 of bus and 1.2 of diode, then the clamp's VDD rail: 280/8 + 23/4 +
    # 15/4 + 8/2 + 8/2 of cuts on the two 20 um fingers (the short device left out) and
    # 0.056 x (25/10 + 4.5/50 + 3.667/50) of metal4 from the bus at x 20 to a third
    # into the array, 329.8271 ohm. vddc lands right of the array, 0.056 x (10/10 +
    # 9.5/50 + 3.667/50). For vssp the p-taps of the far ring are left out, 840/3 and not
    # 840/13, and its clamp rail is 280/4 + 23/2 + 15/2 + 8 + 8 and 0.056 x (32/25.556 +
    # 25/10 + 4.5/30 + 3.667/30), where a 10 um metal5 shunt over x -12 to 20 counts as
    # 10 x 56/36 um of metal4
    ::tcltest::test legs-known {the four legs of the hand-made case} -body {
        rounded [lindex [::leg_totals::totals $cases] 0]
    } -result {vddp 329.8271 vssp 572.6480 vddc 329.8327 vssc 572.5704}

    ::tcltest::test legs-command {the command prints the counts and the totals} -body {
        set output [exec [info nameofexecutable] $script $cases]
        list [regexp -line {^vddp 329\.8271$} $output] [regexp -line {^# vssp: cuts 2/1/3/3/} $output] \
            [regexp -line {^# vssp: clamp VSS rail cuts 4/2/2/1/1 } $output]
    } -result {1 1 1}

    # another cell's metal4 rail joined below the clamp's VSS rail leaves vssc as it was,
    # and a 40 um metal5 strap at x 20 to 30 counts over the 10 um band only, so vssp
    # falls by 0.056 x (10/10 - 10/25.556)
    ::tcltest::test legs-rail-band {metal beyond the rail band is left out} -setup {
        set folder [edited net_VSS.cif [string map {"L MET5;" "    B 208000 20000 80000 -30000;\nL MET5;\n    B 20000 80000 50000 0;"} [text [file join $cases net_VSS.cif]]]]
    } -body {
        rounded [lindex [::leg_totals::totals $folder] 0]
    } -cleanup {
        file delete -force $folder
    } -result {vddp 329.8271 vssp 572.6139 vddc 329.8327 vssc 572.5704}

    ::tcltest::test legs-missing-net {a missing net file fails} -setup {
        set folder [edited net_VSSC.cif ""]
    } -body {
        ::leg_totals::totals $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {cannot read *net_VSSC.cif}

    ::tcltest::test legs-garbled-box {a garbled box fails} -setup {
        set folder [edited net_PAD.cif [string map {"B 340 340 1000 800;" "B 340 34O 1000 800;"} [text [file join $cases net_PAD.cif]]]]
    } -body {
        ::leg_totals::totals $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*garbled box "B 340 34O 1000 800"}

    ::tcltest::test legs-no-contacts {a diode with no contact on its rail fails} -setup {
        set folder [edited net_VDDP.cif [regsub {L CONT;[^L]*} [text [file join $cases net_VDDP.cif]] {}]]
    } -body {
        ::leg_totals::totals $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -result {no VDDP licon on the pd2nw}

    ::tcltest::test legs-no-bus {a leg with no metal4 resistor fails} -setup {
        set folder [edited cavrin_core.magic.spice [string map {"R3 VSSC VSS" "R3 VSSC VDD"} [text [file join $cases cavrin_core.magic.spice]]]]
    } -body {
        ::leg_totals::totals $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*no metal4 resistor between VSSC and VSS}

    ::tcltest::test legs-missing-clamp-rail {a missing clamp rail file fails} -setup {
        set folder [edited net_VSS.cif ""]
    } -body {
        ::leg_totals::totals $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {cannot read *net_VSS.cif}

    ::tcltest::test legs-no-finger {a clamp rail with no finger of 20 um fails} -setup {
        set folder [edited net_VDD.cif [string map {"B 2000 40000 100000 20000;" "B 2000 10000 100000 20000;" "B 2000 40000 120000 20000;" "B 2000 10000 120000 20000;"} [text [file join $cases net_VDD.cif]]]]
    } -body {
        ::leg_totals::totals $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -result {no clamp finger on VDD}

    ::tcltest::test legs-metal4-gap {a gap in the clamp rail's metal4 fails} -setup {
        set folder [edited net_VSS.cif [string map {"B 208000 20000 80000 -10000;" "B 200000 20000 76000 -10000;"} [text [file join $cases net_VSS.cif]]]]
    } -body {
        ::leg_totals::totals $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {no metal4 on VSS at x = *}

    ::tcltest::test legs-exit {a missing folder exits 1} -body {
        catch {exec [info nameofexecutable] $script [file join $cases absent] 2>@1} message options
        lindex [dict get $options -errorcode] end
    } -result 1
}

::tcltest::cleanupTests
