#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval system {
    variable frequency 2e9

    # gate within this of its settled value counts as settled
    variable tolerance 1e-3
}

# Reads wrdata of v(envelope) v(emf) v(rfout) v(gain_hi) v(g): five {t v}
# pairs a row. Returns a dict of columns.
proc system::read_run {path} {
    set names {envelope emf out gain gate}
    set columns [dict create time {}]
    foreach name $names {
        dict set columns $name {}
    }
    foreach row [rf::read_series $path 5] {
        dict lappend columns time [lindex $row 0]
        foreach name $names value [lrange $row 1 end] {
            dict lappend columns $name $value
        }
    }
    return $columns
}

# intervals where the tone envelope is at full amplitude, as {start end}
proc system::windows {times envelope} {
    set found {}
    set start ""
    foreach time $times level $envelope {
        if {$level >= 0.999 && $start eq ""} {
            set start $time
        } elseif {$level < 0.999 && $start ne ""} {
            lappend found [list $start $previous]
            set start ""
        }
        set previous $time
    }
    if {$start ne ""} {
        lappend found [list $start $previous]
    }
    return $found
}

proc system::mean {times values start end} {
    set sum 0.0
    set count 0
    foreach time $times value $values {
        if {$time >= $start && $time <= $end} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {!$count} {
        rf::fail "no point from $start to $end s"
    }
    expr {$sum / $count}
}

# Amplitude at harmonic of the tone frequency over the whole cycles from start, by
# trapezoidal integration against sine and cosine on the simulator's own steps.
proc system::amplitude {times values start end {harmonic 1}} {
    variable frequency
    set cycles [expr {int(floor(($end - $start) * $frequency + 1e-9))}]
    if {$cycles < 10} {
        rf::fail "window from $start s holds $cycles whole cycles"
    }
    set stop [expr {$start + $cycles / $frequency}]
    set omega [expr {2.0 * acos(-1) * $frequency * $harmonic}]
    set inPhase 0.0
    set quadrature 0.0
    set lastTime ""
    foreach time $times value $values {
        if {$time < $start || $time > $stop} {
            set lastTime ""
            continue
        }
        if {$lastTime ne ""} {
            set step [expr {$time - $lastTime}]
            set inPhase [expr {$inPhase + 0.5 * $step * ($value * sin($omega * $time) + $lastValue * sin($omega * $lastTime))}]
            set quadrature [expr {$quadrature + 0.5 * $step * ($value * cos($omega * $time) + $lastValue * cos($omega * $lastTime))}]
        }
        set lastTime $time
        set lastValue $value
    }
    set span [expr {$cycles / $frequency}]
    expr {2.0 / $span * hypot($inPhase, $quadrature)}
}

# Time from the edge until the gate stays within tolerance of its settled value, the
# mean over the next tone window, judged up to the tone onset (the last point before
# the window with the envelope at zero).
proc system::settle {times gate envelope edge window} {
    variable tolerance
    lassign $window windowStart windowEnd
    set final [mean $times $gate $windowStart $windowEnd]
    set onset ""
    foreach time $times level $envelope {
        if {$time > $edge && $time < $windowStart && $level == 0} {
            set onset $time
        }
    }
    if {$onset eq ""} {
        rf::fail "no quiet point between the switch at $edge s and the window"
    }
    set last $edge
    foreach time $times value $gate {
        if {$time > $edge && $time <= $onset && abs($value - $final) > $tolerance} {
            set last $time
        }
    }
    if {$last >= $onset} {
        rf::fail "gate not settled by the tone onset at $onset s"
    }
    expr {$last - $edge}
}

# crossings of the range pin through half its highest level, as {time rising}
proc system::edges {times gain} {
    set half [expr {0.5 * [tcl::mathfunc::max {*}$gain]}]
    set found {}
    set previous ""
    foreach time $times level $gain {
        if {$previous ne ""} {
            if {$previous < $half && $level >= $half} {
                lappend found [list $time 1]
            } elseif {$previous >= $half && $level < $half} {
                lappend found [list $time 0]
            }
        }
        set previous $level
    }
    return $found
}

proc system::figures {path} {
    set run [read_run $path]
    set times [dict get $run time]
    set gain [dict get $run gain]
    set half [expr {0.5 * [tcl::mathfunc::max {*}$gain]}]

    set high {}
    set low {}
    set harmonics {}
    set windows [windows $times [dict get $run envelope]]
    if {[llength $windows] != 3} {
        rf::fail "[llength $windows] tone windows where three were expected"
    }
    foreach window $windows {
        lassign $window start end
        set source [amplitude $times [dict get $run emf] $start $end]
        if {$source <= 0} {
            rf::fail "no tone at the source in the window from $start s"
        }
        set fundamental [amplitude $times [dict get $run out] $start $end]
        set decibels [rf::db20 [expr {2.0 * $fundamental / $source}]]
        set third [amplitude $times [dict get $run out] $start $end 3]
        lappend harmonics [expr {$third > 0 ? [rf::db20 [expr {$third / $fundamental}]] : -300.0}]
        if {[mean $times $gain $start $end] >= $half} {
            lappend high $decibels
        } else {
            lappend low $decibels
        }
    }
    if {[llength $high] != 2 || [llength $low] != 1} {
        rf::fail "windows in the high range: [llength $high], in the low range: [llength $low]; expected two and one"
    }

    # the first crossing is the supply ramp itself
    set switches [lrange [edges $times $gain] 1 end]
    if {[llength $switches] != 2} {
        rf::fail "[llength $switches] range switches where two were expected"
    }
    set settle [dict create]
    foreach switch $switches {
        lassign $switch edge rising
        set next ""
        foreach window $windows {
            if {[lindex $window 0] > $edge} {
                set next $window
                break
            }
        }
        if {$next eq ""} {
            rf::fail "no window after the switch at $edge s"
        }
        dict set settle [expr {$rising ? "settle_hi_ns" : "settle_lo_ns"}] [expr {1e9 * [settle $times [dict get $run gate] [dict get $run envelope] $edge $next]}]
    }
    if {[dict size $settle] != 2} {
        rf::fail "the range pin did not switch both ways"
    }

    dict create gain_hi_db [tcl::mathfunc::min {*}$high] gain_lo_db [lindex $low 0] \
        settle_hi_ns [dict get $settle settle_hi_ns] settle_lo_ns [dict get $settle settle_lo_ns] \
        settle_ns [tcl::mathfunc::max {*}[dict values $settle]] \
        harmonic3_dbc [tcl::mathfunc::max {*}$harmonics]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] > 1} {
            rf::fail "usage: system.tcl ?run_folder?"
        }
        set figures [system::figures [file join [rf::run_folder $argv] system.txt]]
    } message]} {
        puts stderr "system: $message"
        exit 1
    }
    rf::print_figures $figures
}
