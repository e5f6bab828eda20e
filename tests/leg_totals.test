package require tcltest
namespace import -force ::tcltest::*

namespace eval ::leg_totals::test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases legs]
    variable density [file join $here cases density]
    variable script [file join $here .. scripts leg_totals.tcl]
    source $script

    # the hand-made case in a scratch folder, with one file replaced or removed
    proc edited {name text {from ""}} {
        variable cases
        if {$from eq ""} {
            set from $cases
        }
        set folder [::tcltest::makeDirectory legs_edited]
        foreach path [glob -directory $from *] {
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

    ::tcltest::test legs-command {the command prints the counts, the densities worst first and the totals} -body {
        set output [exec [info nameofexecutable] $script $density]
        list [regexp -line {^vddp 329\.8271$} $output] [regexp -line {^# vssp: cuts 2/1/3/3/} $output] \
            [regexp -line {^# vssp: clamp VSS rail cuts 4/2/2/1/1 } $output] \
            [regexp {densities[^\n]*\n# density vssp_stripe MET2 1100\.0 mA 7\.64e\+08 A/cm2 limit 2\.14e\+07 ratio 35\.65\n} $output]
    } -result {1 1 1 1}

    proc ratios {folder} {
        set result {}
        foreach row [::leg_totals::densities $folder] {
            lappend result [lindex $row 0] [lindex $row 1] [format %.2f [lindex $row end]]
        }
        return $result
    }

    # by hand from tests/cases/density: the zap's share is 1.10 A on the pad pair and
    # 0.42 A on the core pair, one stripe of each kind. Half the melting density is
    # 2.1429e7 A/cm2 on metal2 (0.145 ohm, 0.36 um, tc1 3.161e-3: K = 2.43 / (5.22e-6 x
    # 3.161e-3) x ln(2.9914 / 1.1739) = 1.378e8 A2s/cm4) and 2.1402e7 on metal1, so the
    # 0.4 um pw2nd neck reads 1.1 / (0.4 x 0.36e-8) / 2.1429e7 = 35.65 and the 0.6 um p-tap
    # 23.79. On the 2 um bar metal3 takes 35.71 / 85.22 of the current, 0.461 A, against
    # 2.2102e7 (K 1.465e8), 1.23
    ::tcltest::test density-known {densities of the hand-made case} -body {
        ratios $density
    } -result {core_bar MET3 0.47 pad_bar MET3 1.23 vddc_clamp_rail MET4 0.22 vddc_leg MET4 0.11 vddc_stripe MET2 10.89 vddc_tap MET1 5.45 vddp_clamp_rail MET4 0.59 vddp_leg MET4 0.29 vddp_stripe MET2 28.52 vddp_tap MET1 14.28 vssc_clamp_rail MET4 0.22 vssc_leg MET4 0.11 vssc_stripe MET2 13.61 vssc_tap MET1 9.09 vssp_clamp_rail MET4 0.59 vssp_leg MET4 0.59 vssp_stripe MET2 35.65 vssp_tap MET1 23.79}

    # a second pd2nw stripe halves the share; its 0.25 um neck, first or last, is the worst
    foreach {order first second} {first 500 1000 last 1000 500} {
        ::tcltest::test density-worst-$order "the narrow neck $order" -setup {
            set text [text [file join $density net_PAD.cif]]
            set text [string map [list "L DIFF;" "L DIFF;\n    B 2000 4000 5000 2000;" "L PSDM;" "L PSDM;\n    B 2400 4400 5000 2000;" \
                "    B 1000 8000 1000 4000;" "    B $first 8000 1000 4000;\n    B $second 8000 5000 4000;"] $text]
            set folder [edited net_PAD.cif $text $density]
        } -body {
            set found [ratios $folder]
            set at [lsearch -exact $found vddp_stripe]
            lrange $found [expr {$at + 1}] [expr {$at + 2}]
        } -cleanup {
            file delete -force $folder
        } -result {MET2 28.52}
    }

    ::tcltest::test density-no-bar {a line end without metal2 fails} -setup {
        set folder [edited net_PAD.cif [regsub {L MET2;[^L]*} [text [file join $density net_PAD.cif]] {}] $density]
    } -body {
        ::leg_totals::densities $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -result {no metal2 on PAD}

    ::tcltest::test density-neck-gap {a stripe whose neck stops short of the bar fails} -setup {
        set folder [edited net_CORE.cif [string map {"B 800 8000 11000 4000;" "B 800 6000 11000 3000;"} [text [file join $density net_CORE.cif]]] $density]
    } -body {
        ::leg_totals::densities $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -result {a conductor with no metal}

    ::tcltest::test density-garbled {a garbled box in a rail fails} -setup {
        set folder [edited net_VSSC.cif [string map {"B 1200 6000 14000 1000;" "B 1200 6000 14000 1x00;"} [text [file join $density net_VSSC.cif]]] $density]
    } -body {
        ::leg_totals::densities $folder
    } -cleanup {
        file delete -force $folder
    } -returnCodes error -match glob -result {*garbled box*}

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
