package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc readText {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

test envelope-generated {the committed envelope is the generator's output} -body {
    set generated [exec [info nameofexecutable] [file join $root scripts envelope.tcl]]
    expr {[string trim $generated] eq [string trim [readText [file join $root benches system_envelope.inc]]]}
} -result 1

test envelope-spacing {no two corners inside a window lie more than 20 ps apart} -body {
    set text [readText [file join $root benches system_envelope.inc]]
    set times {}
    foreach {- time level} [regexp -all -inline {([0-9.]+)n ([0-9.e-]+)} $text] {
        lappend times [expr {$time * 1e-9}] $level
    }
    set widest 0.0
    set previous ""
    foreach {time level} $times {
        if {$previous ne "" && $level > 0} {
            set widest [expr {max($widest, $time - $previous)}]
        }
        set previous $time
    }
    expr {$widest > 0 && $widest <= 20.001e-12}
} -result 1
