#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval datasheet {
    # row, parameter, condition, limit as printed
    variable rows {
        s11_hi "S11, high range" "0.5 to 3 GHz" "-8 max"
        s11_lo "S11, low range" "0.5 to 3 GHz" "-8 max"
        s11_2ghz_hi "S11 at 2 GHz, high range" "tt" "-20 max"
        gain_hi "S21 at 2 GHz, high range" "" "9 min"
        gain_lo "S21 at 2 GHz, low range" "" "-3 to 3"
        gain_lo_mismatch_ss_cold "S21 at 2 GHz, low range" "ss, res high, 27 C, 1.98 V, 30 mismatch samples" "-3 to 3"
        gain_lo_mismatch_ff_hot "S21 at 2 GHz, low range" "ff, res low, 85 C, 1.62 V, 30 mismatch samples" "-3 to 3"
        nf "Noise figure at 2 GHz, high range" "source at 290 K" "5 max"
        mu_hi "Stability factor mu, high range" "0.1 to 10 GHz" "1 min"
        mu_lo "Stability factor mu, low range" "0.1 to 10 GHz" "1 min"
        mu_hi_lvss "Stability factor mu, high range" "0.5 nH on VSS and VSSO" "1 min"
        mu_lo_lvss "Stability factor mu, low range" "0.5 nH on VSS and VSSO" "1 min"
        gain_hi_mismatch "S21 at 2 GHz, high range" "tt, 30 mismatch samples" "9 min"
        function_tt "Transient gain, high range" "-40 dBm tone at 2 GHz, tt" "9 min"
        function_hi "Transient gain, high range" "-40 dBm tone at 2 GHz" "9 min"
        function_lo "Transient gain, low range" "-40 dBm tone at 2 GHz" "-3 to 3"
        power "Power, larger of the two ranges" "tt, after a 10 us supply ramp" "25 max"
        esd_gate_ps "Input gate peak, PS zap" "2 kV HBM, unpowered, -40 and 85 C" "3.6 max"
        esd_gate_nd "Input gate peak, ND zap" "2 kV HBM, unpowered, -40 and 85 C" "3.6 max"
        esd_start_ps "Largest node voltage before the PS zap" "every node at 5 ns" "0.01 max"
        esd_start_nd "Largest node voltage before the ND zap" "every node at 5 ns" "0.01 max"
        esd_rail_ps "Rail peak, PS zap" "2 kV HBM, unpowered, -40 and 85 C" "3.6 max"
        esd_rail_nd "Rail peak, ND zap" "2 kV HBM, unpowered, -40 and 85 C" "3.6 max"
        esd_oxide_ps "Largest gate oxide voltage, PS zap" "2 kV HBM, unpowered, -40 and 85 C" "3.6 max"
        esd_oxide_nd "Largest gate oxide voltage, ND zap" "2 kV HBM, unpowered, -40 and 85 C" "3.6 max"
        clamp_leak "Clamp leakage" "ff, 85 C, 1.98 V" "5 max"
        clamp_ramp "Clamp current during a supply ramp" "10 us ramp" "10 max"
        model_hi "Model gain error, high range" "2 GHz, against the transistors" "0.5 max"
        model_lo "Model gain error, low range" "2 GHz, against the transistors" "0.5 max"
    }
}

# Reads signoff's values.csv into a dict: row -> list of {where value unit netlist}.
proc datasheet::read_values {path} {
    set lines [rf::read_lines $path]
    set header [lindex $lines 0 1]
    if {$header ne "row,where,value,unit,netlist"} {
        rf::fail "[file tail $path] line 1: header '$header' is not row,where,value,unit,netlist"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        lassign $line number fields
        set fields [split [join $fields " "] ,]
        if {[llength $fields] != 5} {
            rf::fail "[file tail $path] line $number: [llength $fields] of 5 fields"
        }
        lassign $fields row where field unit netlist
        if {$row eq "" || $where eq ""} {
            rf::fail "[file tail $path] line $number: no row or corner"
        }
        dict lappend values $row [list $where [rf::number $field "[file tail $path] line $number"] $unit $netlist]
    }
    return $values
}

# A limit as printed ("9 min", "5 max", "-3 to 3") as {least greatest}, with
# -Inf or Inf for the open side.
proc datasheet::bounds {limit row} {
    set number {[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?}
    if {[regexp "^($number) min\$" $limit -> least]} {
        return [list [expr {double($least)}] Inf]
    }
    if {[regexp "^($number) max\$" $limit -> greatest]} {
        return [list -Inf [expr {double($greatest)}]]
    }
    if {[regexp "^($number) to ($number)\$" $limit -> least - - greatest]} {
        return [list [expr {double($least)}] [expr {double($greatest)}]]
    }
    rf::fail "row $row: limit '$limit' is not 'X min', 'X max' or 'X to Y'"
}

# margin of one value to the limit, negative outside it
proc datasheet::margin {value bounds} {
    lassign $bounds least greatest
    expr {min($value - $least, $greatest - $value)}
}

# The typical value is the one at tt, 27 C and 1.8 V where the row runs there,
# else the tt values (as a range where there are several).
proc datasheet::typical {entries} {
    set nominal {}
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        set words [split $where " "]
        if {[lindex $words 0] ne "tt"} {
            continue
        }
        lappend typical $value
        if {$where eq "tt" || $where eq "tt temp=27 vdd=1.8"} {
            lappend nominal $value
        }
    }
    if {[llength $nominal]} {
        return [format %.3g [lindex $nominal 0]]
    }
    if {[llength $typical] == 0} {
        return ""
    }
    if {[llength $typical] == 1} {
        return [format %.3g [lindex $typical 0]]
    }
    return "[format %.3g [tcl::mathfunc::min {*}$typical]] to [format %.3g [tcl::mathfunc::max {*}$typical]]"
}

# least, typical and greatest of one row with its unit, the point nearest to
# or furthest outside the limit, and how many points miss it
proc datasheet::summary {entries row limit} {
    set bounds [bounds $limit $row]
    set least Inf
    set greatest -Inf
    set worst ""
    set worstMargin Inf
    set misses 0
    set units {}
    foreach entry $entries {
        lassign $entry where value unit
        set least [expr {min($least, $value)}]
        set greatest [expr {max($greatest, $value)}]
        set margin [margin $value $bounds]
        if {$margin < $worstMargin} {
            set worstMargin $margin
            set worst $where
        }
        if {$margin < 0} {
            incr misses
        }
        if {$unit ni $units} {
            lappend units $unit
        }
    }
    if {[llength $units] != 1} {
        rf::fail "row $row has units [join $units {, }]"
    }
    list [format %.3g $least] [typical $entries] [format %.3g $greatest] [lindex $units 0] $worst $misses
}

# Reads signoff/pending into a dict: spec row -> reason, for the keys
# NAME:spec:ROW and NAME:spec:ROW:ITEM.
proc datasheet::read_pending {path} {
    set pending [dict create]
    foreach line [rf::read_lines $path] {
        lassign $line number fields
        set key [lindex $fields 0]
        set parts [split $key :]
        if {[llength $parts] >= 3 && [lindex $parts 1] eq "spec"} {
            dict set pending [lindex $parts 2] [join [lrange $fields 1 end] " "]
        }
    }
    return $pending
}

# what the table says of a row: met, or unmet with the reason's kind
proc datasheet::status {misses row pending} {
    if {$misses == 0} {
        if {[dict exists $pending $row]} {
            rf::fail "row $row is met at every point but still stands in the pending list"
        }
        return "met"
    }
    if {![dict exists $pending $row]} {
        return "unmet"
    }
    set reason [dict get $pending $row]
    if {[string match "out of reach*" $reason]} {
        return "unmet, out of reach"
    }
    return "unmet, open"
}

proc datasheet::table {values run pending {rows ""}} {
    if {$rows eq ""} {
        set rows $datasheet::rows
    }
    set lines [list \
        ".. generated by scripts/datasheet.tcl from the values.csv of $run, do not edit" \
        "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "" \
        "   * - parameter" \
        "     - condition" \
        "     - min" \
        "     - typ" \
        "     - max" \
        "     - limit" \
        "     - unit" \
        "     - worst at" \
        "     - status"]
    foreach {row parameter condition limit} $rows {
        if {![dict exists $values $row]} {
            rf::fail "values.csv has no row $row"
        }
        lassign [summary [dict get $values $row] $row $limit] least typ greatest unit worst misses
        set state [status $misses $row $pending]
        foreach cell [list $parameter $condition $least $typ $greatest $limit $unit $worst $state] prefix {"   * - " "     - " "     - " "     - " "     - " "     - " "     - " "     - " "     - "} {
            lappend lines [string trimright "$prefix$cell"]
        }
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] != 4} {
            rf::fail "usage: datasheet.tcl values.csv pending output.rst run_name"
        }
        lassign $argv input pendingFile output run
        set text [datasheet::table [datasheet::read_values $input] $run [datasheet::read_pending $pendingFile]]
        set channel [open $output w]
        puts $channel $text
        close $channel
    } message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
