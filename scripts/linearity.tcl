#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval linearity {
    variable frequency 2e9
    variable resistance 50.0

    # resampled points a cycle, and the fewest whole cycles a run may hold
    variable resolution 128
    variable fewest_cycles 20

    # The small-signal point must lie at or below this available power. At -30 dBm the
    # high range already reads 0.04 dB under its S21.
    variable reference_dbm -40.0

    # source power read from a run against the power its index line names
    variable power_slack_db 0.05
}

# Reads wrdata of v(emf) v(rfout), two {t v} pairs a row. Returns {times sources outputs}.
proc linearity::read_run {path} {
    set times {}
    set sources {}
    set outputs {}
    foreach row [rf::read_series $path 2] {
        lassign $row time source output
        lappend times $time
        lappend sources $source
        lappend outputs $output
    }
    list $times $sources $outputs
}

# Phasor {re im} of the tone over the last whole cycles of a record, with
# x(t) = re cos(wt) - im sin(wt). The simulator's steps are first resampled on a
# uniform grid by linear interpolation, so that the harmonics of the tone are
# orthogonal to it over the window.
proc linearity::fundamental {times values} {
    variable frequency
    variable resolution
    variable fewest_cycles

    set first [lindex $times 0]
    set last [lindex $times end]
    set cycles [expr {int(floor(($last - $first) * $frequency + 1e-6))}]
    if {$cycles < $fewest_cycles} {
        rf::fail "the record holds $cycles whole cycles, fewer than $fewest_cycles"
    }
    set period [expr {1.0 / $frequency}]
    set start [expr {$last - $cycles * $period}]
    set step [expr {$period / $resolution}]
    set count [expr {$cycles * $resolution}]
    set omega [expr {2.0 * acos(-1) * $frequency}]

    set inPhase 0.0
    set quadrature 0.0
    set index 0
    set end [expr {[llength $times] - 2}]
    for {set n 0} {$n < $count} {incr n} {
        set time [expr {$start + $n * $step}]
        while {$index < $end && [lindex $times $index+1] < $time} {
            incr index
        }
        set leftTime [lindex $times $index]
        set leftValue [lindex $values $index]
        set value [expr {$leftValue + ([lindex $values $index+1] - $leftValue)
                         * ($time - $leftTime) / ([lindex $times $index+1] - $leftTime)}]
        set inPhase [expr {$inPhase + $value * cos($omega * $time)}]
        set quadrature [expr {$quadrature - $value * sin($omega * $time)}]
    }
    list [expr {2.0 * $inPhase / $count}] [expr {2.0 * $quadrature / $count}]
}

# Source power in dBm and gain in dB of one run. The incident wave is half the EMF.
proc linearity::run_gain {path} {
    variable resistance
    lassign [read_run $path] times sources outputs
    set source [rf::cabs [fundamental $times $sources]]
    if {$source <= 0} {
        rf::fail "[file tail $path]: no tone at the source"
    }
    set output [rf::cabs [fundamental $times $outputs]]
    set power [expr {10.0 * log10($source ** 2 / (8.0 * $resistance) / 1e-3)}]
    list $power [rf::db20 [expr {2.0 * $output / $source}]]
}

# Reads the index that the deck writes: a title line, then a line for each run with
# its range, available power in dBm and file. Returns a dict from range to
# {power path} pairs.
proc linearity::read_index {folder} {
    set lines [rf::read_lines [file join $folder linearity.txt]]
    if {[lindex $lines 0 1] ne {range power_dbm file}} {
        rf::fail "linearity.txt does not begin with its title line 'range power_dbm file'"
    }
    set runs [dict create hi {} lo {}]
    foreach line [lrange $lines 1 end] {
        lassign $line number fields
        if {[llength $fields] != 3} {
            rf::fail "linearity.txt line $number: [llength $fields] of 3 fields"
        }
        lassign $fields range field name
        if {$range ni {hi lo}} {
            rf::fail "linearity.txt line $number: range '$range' is neither hi nor lo"
        }
        set power [rf::number $field "linearity.txt line $number"]
        dict lappend runs $range [list $power [file join $folder $name]]
    }
    return $runs
}

# Small-signal gain and input 1 dB compression point of {power gain} pairs in any
# order. The lowest power gives the small-signal gain, and the compression point is
# interpolated in dB between the two powers around the first fall of 1 dB.
proc linearity::compression {table what} {
    variable reference_dbm
    if {[llength $table] < 2} {
        rf::fail "$what: [llength $table] runs, at least two are needed"
    }
    set sorted [lsort -real -index 0 $table]
    foreach previous [lrange $sorted 0 end-1] point [lrange $sorted 1 end] {
        if {[lindex $point 0] == [lindex $previous 0]} {
            rf::fail "$what: two runs at [lindex $point 0] dBm"
        }
    }

    lassign [lindex $sorted 0] lowest reference
    if {$lowest > $reference_dbm} {
        rf::fail "$what: the lowest power is $lowest dBm, above the small-signal point of $reference_dbm dBm"
    }
    set target [expr {$reference - 1.0}]
    foreach previous [lrange $sorted 0 end-1] point [lrange $sorted 1 end] {
        lassign $previous lowPower lowGain
        lassign $point highPower highGain
        if {$highGain <= $target} {
            set p1db [expr {$lowPower + ($target - $lowGain) * ($highPower - $lowPower) / ($highGain - $lowGain)}]
            return [list $reference $p1db]
        }
    }
    rf::fail "$what: the gain never falls 1 dB below its small-signal [format %.3f $reference] dB up to [lindex $sorted end 0] dBm"
}

# Returns the curve as printable lines and the figures as a dict.
proc linearity::figures {folder} {
    variable power_slack_db
    set curve {}
    set figures [dict create]
    dict for {range runs} [read_index $folder] {
        set table {}
        foreach run $runs {
            lassign $run power path
            lassign [run_gain $path] measured gain
            if {abs($measured - $power) > $power_slack_db} {
                rf::fail "[file tail $path]: source power [format %.3f $measured] dBm where linearity.txt names $power dBm"
            }
            lappend table [list $power $gain]
            lappend curve [format "%s %7.2f dBm %8.3f dB" $range $power $gain]
        }
        lassign [compression $table "$range range"] gain p1db
        dict set figures gain_${range}_db $gain
        dict set figures p1db_${range}_dbm $p1db
    }
    list $curve $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] > 1} {
            rf::fail "usage: linearity.tcl ?run_folder?"
        }
        lassign [linearity::figures [rf::run_folder $argv]] curve figures
    } message]} {
        puts stderr "linearity: $message"
        exit 1
    }
    puts [join $curve \n]
    rf::print_figures $figures
}
