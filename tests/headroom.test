package require tcltest
namespace import -force ::tcltest::*

namespace eval ::headroomtest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}

proc ::headroomtest::run {folder} {
    variable root
    variable cases
    set command [list [info nameofexecutable] [file join $root scripts headroom.tcl]]
    if {$folder ne ""} {
        lappend command [file join $cases $folder]
    }
    set code 0
    if {[catch {exec {*}$command 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind pid status
        set code [expr {$kind eq "CHILDSTATUS" ? $status : -1}]
    }
    list $code $output
}

proc ::headroomtest::figures {folder} {
    lassign [run $folder] code output
    if {$code != 0} {
        return -code error "headroom exited with $code: $output"
    }
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        }
    }
    return $figures
}

namespace eval ::headroomtest {
    # least device 120 mV, copy 200 mV, buffer copy 300 mV and output 0.75 V, each the
    # first of its group in one file and the last in the other
    foreach order {first last} {
        test headroom-least-$order "each least value is the $order of its group" -body {
            figures headroom_$order
        } -result {headroom_device_mv 120.000 headroom_copy_mv 200.000 headroom_buffer_copy_mv 300.000 out_min_v 0.750}
    }

    # a device under its vdsat and a copy in triode read negative, not as their magnitude
    test headroom-triode {a margin under zero keeps its sign} -body {
        set figures [figures headroom_triode]
        list [dict get $figures headroom_device_mv] [dict get $figures headroom_buffer_copy_mv]
    } -result {-30.000 -80.000}

    foreach case {garbled missing unknown repeated} {
        test headroom-refuses-$case "headroom fails on the $case case" -body {
            lassign [run headroom_$case] code output
            list [expr {$code != 0}] [regexp -line {^\w+ = } $output]
        } -result {1 0}
    }

    test headroom-refuses-no-file {headroom fails without headroom.txt} -body {
        lassign [run rf_missing] code output
        list [expr {$code != 0}] [regexp -line {^\w+ = } $output]
    } -result {1 0}
}

namespace delete ::headroomtest
