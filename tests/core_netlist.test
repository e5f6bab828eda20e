package require tcltest
namespace import -force ::tcltest::*

namespace eval ::core_netlist::test {
    variable here [file dirname [file normalize [info script]]]
    variable cases [file join $here cases core_netlist]
    source [file join $here .. scripts core_netlist.tcl]

    proc text {path} {
        set channel [open $path]
        set text [read $channel]
        close $channel
        return $text
    }

    # the hand-made extraction with one card replaced, removed or added
    proc edited {from to} {
        variable cases
        set text [text [file join $cases magic.spice]]
        if {[string first $from $text] < 0} {
            error "no \"$from\" in the case"
        }
        string map [list $from $to] $text
    }

    proc legs {} {
        variable cases
        ::core_netlist::read_legs [file join $cases legs.txt]
    }

    ::tcltest::test core-netlist-known {legs take their totals, equal fingers merge} -body {
        expr {[::core_netlist::write [text [file join $cases magic.spice]] [legs]] eq [text [file join $cases expected.spice]]}
    } -result 1

    ::tcltest::test core-netlist-command {the command writes the file with its header} -setup {
        set output [::tcltest::makeFile {} core_netlist_out.spice]
    } -body {
        set code [catch {exec [info nameofexecutable] [file join $here .. scripts core_netlist.tcl] \
            [file join $cases magic.spice] [file join $cases legs.txt] $output 2>@1} message]
        set lines [split [text $output] \n]
        list $code [string match "* written by scripts/core_netlist.tcl *" [lindex $lines 0]] \
            [expr {[join [lrange $lines 1 end] \n] eq [text [file join $cases expected.spice]]}]
    } -cleanup {
        file delete $output
    } -result {0 1 1}

    ::tcltest::test core-netlist-scaled {every leg at 1.5 times its total} -body {
        set text [::core_netlist::write [text [file join $cases magic.spice]] [::core_netlist::scaled [legs] 1.5]]
        lmap line [split $text \n] {
            if {![string match R* $line]} continue
            lindex $line end
        }
    } -result {r=3.75 r=4.05 r=5.1 r=5.7}

    ::tcltest::test core-netlist-scale-command {the command writes the scaled netlist and says so} -setup {
        set output [::tcltest::makeFile {} core_netlist_scaled.spice]
    } -body {
        set code [catch {exec [info nameofexecutable] [file join $here .. scripts core_netlist.tcl] \
            [file join $cases magic.spice] [file join $cases legs.txt] $output 1.5 2>@1} message]
        set lines [split [text $output] \n]
        list $code [string match "*, every leg at 1.5 times its total" [lindex $lines 0]] \
            [llength [lsearch -all -glob $lines "R* r=3.75"]]
    } -cleanup {
        file delete $output
    } -result {0 1 1}

    ::tcltest::test core-netlist-scale-garbled {a garbled leg scale fails} -body {
        ::core_netlist::scaled [legs] 1,5
    } -returnCodes error -result {leg scale: garbled number "1,5"}

    ::tcltest::test core-netlist-scale-negative {a scale that is not positive fails} -body {
        ::core_netlist::scaled [legs] -1.5
    } -returnCodes error -result {leg scale -1.5 is not positive}

    ::tcltest::test core-netlist-missing-leg {a leg with no resistor fails} -body {
        ::core_netlist::write [edited "R3 VSSC VSS sky130_fd_pr__res_generic_m4 w=20 l=40\n" ""] [legs]
    } -returnCodes error -result {no metal resistor between VSSC and VSS for leg vssc}

    ::tcltest::test core-netlist-stray-resistor {a metal resistor on other nets fails} -body {
        ::core_netlist::write [edited "R2 VDDC VDD" "R2 VDDC VSS"] [legs]
    } -returnCodes error -result {R2: metal resistor between VDDC and VSS is no bus leg}

    ::tcltest::test core-netlist-second-resistor {two resistors on one leg fail} -body {
        ::core_netlist::write [edited "R3 VSSC VSS" "R5 VDD VDDP sky130_fd_pr__res_generic_m4 w=20 l=20\nR3 VSSC VSS"] [legs]
    } -returnCodes error -result {R5: a second resistor on leg vddp}

    ::tcltest::test core-netlist-garbled-device {a parameter before the model fails} -body {
        ::core_netlist::write [edited "X3 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7" "X3 D G VSS VSS ad=0.7 sky130_fd_pr__nfet_01v8"] [legs]
    } -returnCodes error -result {X3: parameter ad=0.7 before the model}

    ::tcltest::test core-netlist-garbled-width {a garbled width fails} -body {
        ::core_netlist::write [edited "w=4 l=0.15" "w=4o l=0.15"] [legs]
    } -returnCodes error -result {X3 w: garbled number "4o"}

    ::tcltest::test core-netlist-thousands {a junction of a thousand um2 and more, written with k, is read} -body {
        set text [::core_netlist::write [edited "X3 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.7 pd=5.3" \
            "X3 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=1.17321k pd=7.27926k"] [legs]]
        regexp -line {^X3 .*$} $text line
        set line
    } -result {X3 D G VSS VSS sky130_fd_pr__nfet_01v8 ad=1173.21 as=0.7 pd=7279.26 ps=5.3 w=4 l=0.15}

    ::tcltest::test core-netlist-suffix {a suffix other than k fails} -body {
        ::core_netlist::write [edited "ad=0.7 pd=5.3 as=0.7 ps=5.3 w=4" "ad=1.2meg pd=5.3 as=0.7 ps=5.3 w=4"] [legs]
    } -returnCodes error -result {X3 ad: garbled number "1.2meg"}

    ::tcltest::test core-netlist-diode-units {a diode already in um is refused} -body {
        ::core_netlist::write [edited "perim=1.863e+08 area=5.72e+13" "perim=186.3 area=57.2"] [legs]
    } -returnCodes error -result {X9: perim 0.0001863 um and area 5.72e-11 um2 are no drawn diode in pm units}

    ::tcltest::test core-netlist-no-ends {a netlist cut short fails} -body {
        ::core_netlist::write [edited ".ends" ""] [legs]
    } -returnCodes error -result {no .ends}

    ::tcltest::test core-netlist-leg-missing {a leg file without vssc fails} -setup {
        set path [::tcltest::makeFile "vddp 2.5\nvssp 2.7\nvddc 3.4" legs_short.txt]
    } -body {
        ::core_netlist::read_legs $path
    } -cleanup {
        file delete $path
    } -returnCodes error -match glob -result {*has no total for leg vssc}

    ::tcltest::test core-netlist-leg-garbled {a garbled leg total fails} -setup {
        set path [::tcltest::makeFile "vddp 2.5\nvssp 2,7\nvddc 3.4\nvssc 3.8" legs_garbled.txt]
    } -body {
        ::core_netlist::read_legs $path
    } -cleanup {
        file delete $path
    } -returnCodes error -match glob -result {*line 2: garbled number "2,7"}

    ::tcltest::test core-netlist-legs-held {the expected netlist carries every leg total} -body {
        ::core_netlist::check_legs [file join $cases expected.spice] [file join $cases legs.txt]
    } -result {}

    ::tcltest::test core-netlist-legs-under {a leg under its total is found} -setup {
        set path [::tcltest::makeFile [string map {"l=40 r=3.8" "l=40 r=1.9"} [text [file join $cases expected.spice]]] legs_under.spice]
    } -body {
        ::core_netlist::check_legs $path [file join $cases legs.txt]
    } -cleanup {
        file delete $path
    } -result {{R3 on leg vssc carries 1.9 ohm, under its total of 3.8}}

    # the built netlist that both configurations simulate, against the built totals;
    # make builds both before the tests run
    ::tcltest::test core-netlist-legs-built {the simulated core carries every leg total} -body {
        set build [file join $here .. build extract]
        ::core_netlist::check_legs [file join $build cavrin_core.spice] [file join $build legs.txt]
    } -result {}

    ::tcltest::test core-netlist-missing-file {a missing netlist fails with exit 1} -body {
        catch {exec [info nameofexecutable] [file join $here .. scripts core_netlist.tcl] \
            [file join $cases absent.spice] [file join $cases legs.txt] [file join $cases absent_out.spice] 2>@1} message options
        list [lindex [dict get $options -errorcode] end] [lindex [split $message \n] 0]
    } -result [list 1 "core netlist: cannot read [file join $cases absent.spice]"]
}

::tcltest::cleanupTests
