namespace eval rf {
    variable boltzmann 1.380649e-23
    variable t0 290.0

    # relative slack when matching a frequency to a grid point
    variable slack 1e-6
}

proc rf::fail {message} {
    return -code error -errorcode {RF INPUT} $message
}

# run folder: first argument, else SIGNOFF_DIR
proc rf::run_folder {arguments} {
    if {[llength $arguments]} {
        set folder [lindex $arguments 0]
    } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        fail "no run folder: give it as the first argument or set SIGNOFF_DIR"
    }
    if {![file isdirectory $folder]} {
        fail "run folder $folder does not exist"
    }
    return $folder
}

proc rf::number {field where} {
    if {[regexp -nocase {^[-+]?(nan|inf)} $field]} {
        fail "$where: value $field"
    }
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]} {
        fail "$where: garbled field '$field'"
    }
    set value [expr {double($field)}]
    if {abs($value) > 1.7976931348623157e308} {
        fail "$where: value $field overflows"
    }
    return $value
}

# Reads a text file into {line_number fields} pairs, blank lines left out.
proc rf::read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields]} {
            lappend lines [list $number $fields]
        }
    }
    if {![llength $lines]} {
        fail "[file tail $path] holds no data"
    }
    return $lines
}

# Reads a wrdata file into rows of numbers. Every line must hold exactly the
# given number of fields, and the first column must rise strictly.
proc rf::read_table {path columns} {
    set name [file tail $path]
    set rows {}
    foreach line [read_lines $path] {
        lassign $line number fields
        if {[llength $fields] != $columns} {
            fail "$name line $number: [llength $fields] of $columns fields"
        }
        set row {}
        foreach field $fields {
            lappend row [number $field "$name line $number"]
        }
        if {[llength $rows] && [lindex $row 0] <= [lindex $rows end 0]} {
            fail "$name line $number: frequency [lindex $row 0] does not rise"
        }
        lappend rows $row
    }
    return $rows
}

# Reads ngspice's wrdata of COUNT real vectors, each written as {t v}. Every
# row must carry one time in all its time columns. Returns rows of {t v1 .. vN}.
proc rf::read_series {path count} {
    set what [file tail $path]
    set series {}
    set number 0
    foreach row [read_table $path [expr {2 * $count}]] {
        incr number
        set time [lindex $row 0]
        set values {}
        foreach {at value} $row {
            if {$at != $time} {
                fail "$what point $number: time columns disagree"
            }
            lappend values $value
        }
        lappend series [list $time {*}$values]
    }
    return $series
}

# complex numbers as {re im}
proc rf::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc rf::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc rf::cadd {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc rf::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        fail "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $denominator}] [expr {($ai * $br - $ar * $bi) / $denominator}]
}

proc rf::conj {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc rf::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc rf::db20 {magnitude} {
    if {$magnitude <= 0} {
        fail "magnitude $magnitude has no dB value"
    }
    expr {20.0 * log10($magnitude)}
}

# Edwards-Sinsky stability factor
proc rf::mu {s11 s21 s12 s22} {
    set delta [csub [cmul $s11 $s22] [cmul $s12 $s21]]
    set denominator [expr {[cabs [csub $s22 [cmul $delta [conj $s11]]]]
                           + [cabs [cmul $s12 $s21]]}]
    if {$denominator <= 0} {
        fail "mu is undefined where S22 - D conj(S11) and S12 S21 both vanish"
    }
    expr {(1.0 - [cabs $s11] ** 2) / $denominator}
}

# Reads ngspice's wrdata of s_1_1 s_2_1 s_1_2 s_2_2. Each vector brings its
# own frequency column, so a row is {f re im} four times over. Returns rows
# of {f s11 s21 s12 s22} with each S as {re im}.
proc rf::read_sparam {path} {
    set points {}
    set number 0
    foreach row [read_table $path 12] {
        incr number
        set frequency [lindex $row 0]
        foreach column {3 6 9} {
            if {[lindex $row $column] != $frequency} {
                fail "[file tail $path] point $number: frequency columns disagree"
            }
        }
        lappend points [list $frequency \
            [lrange $row 1 2] [lrange $row 4 5] [lrange $row 7 8] [lrange $row 10 11]]
    }
    return $points
}

proc rf::at_frequency {points frequency what} {
    variable slack
    foreach point $points {
        if {abs([lindex $point 0] - $frequency) <= $slack * $frequency} {
            return $point
        }
    }
    fail "$what: no point at [expr {$frequency / 1e9}] GHz"
}

# points from low to high, both edges included
proc rf::band {points low high what} {
    variable slack
    set inside {}
    foreach point $points {
        set frequency [lindex $point 0]
        if {$frequency >= $low * (1.0 - $slack) && $frequency <= $high * (1.0 + $slack)} {
            lappend inside $point
        }
    }
    if {![llength $inside]} {
        fail "$what: no point from [expr {$low / 1e9}] to [expr {$high / 1e9}] GHz"
    }
    return $inside
}

# Returns s11_max_RANGE_db, s12_max_RANGE_db, s22_max_RANGE_db (0.5 to 3 GHz),
# gain_RANGE_db, mu_min_RANGE and S11 at 2 GHz (s11_2ghz_RANGE_db, and its real
# and imaginary parts) as a dict.
proc rf::sparam_figures {path range} {
    set what [file tail $path]
    set points [read_sparam $path]

    set s11_max -Inf
    set s12_max -Inf
    set s22_max -Inf
    foreach point [band $points 0.5e9 3e9 "$what S11 band"] {
        set s11 [db20 [cabs [lindex $point 1]]]
        if {$s11 > $s11_max} {
            set s11_max $s11
        }
        set s12 [db20 [cabs [lindex $point 3]]]
        if {$s12 > $s12_max} {
            set s12_max $s12
        }
        set s22 [db20 [cabs [lindex $point 4]]]
        if {$s22 > $s22_max} {
            set s22_max $s22
        }
    }

    set centre [at_frequency $points 2e9 $what]
    set gain [db20 [cabs [lindex $centre 2]]]
    lassign [lindex $centre 1] s11_re s11_im

    set mu_min Inf
    foreach point [band $points 0.1e9 10e9 "$what mu band"] {
        set mu [mu {*}[lrange $point 1 4]]
        if {$mu < $mu_min} {
            set mu_min $mu
        }
    }

    dict create s11_max_${range}_db $s11_max s12_max_${range}_db $s12_max \
        s22_max_${range}_db $s22_max \
        gain_${range}_db $gain mu_min_${range} $mu_min \
        s11_2ghz_${range}_db [db20 [cabs [lindex $centre 1]]] \
        s11_2ghz_${range}_re $s11_re s11_2ghz_${range}_im $s11_im
}

# noise factor of an input-referred noise density in V/sqrt(Hz)
proc rf::noise_factor {density resistance} {
    variable boltzmann
    variable t0
    expr {$density ** 2 / (4.0 * $boltzmann * $t0 * $resistance)}
}

# noise factor of a density read from a run, which must be positive and leave
# the factor at one or more; WHERE names the point in a failure
proc rf::checked_noise_factor {density resistance where} {
    if {$density <= 0} {
        fail "$where: noise density $density is not positive"
    }
    set factor [noise_factor $density $resistance]

    # A factor under one means the source resistor's own noise is missing.
    if {$factor < 0.999} {
        fail "$where: noise factor [format %.4f $factor] is below one"
    }
    return $factor
}

proc rf::nf_figure {path resistance} {
    set what [file tail $path]
    set point [at_frequency [read_table $path 2] 2e9 $what]
    expr {10.0 * log10([checked_noise_factor [lindex $point 1] $resistance "$what at 2 GHz"])}
}

# Reads lines of a name and a number into a dict. Names must not repeat.
proc rf::read_named {path} {
    set name [file tail $path]
    set values [dict create]
    foreach line [read_lines $path] {
        lassign $line number fields
        if {[llength $fields] != 2} {
            fail "$name line $number: [llength $fields] of 2 fields"
        }
        lassign $fields key field
        if {[dict exists $values $key]} {
            fail "$name line $number: $key given twice"
        }
        dict set values $key [number $field "$name line $number"]
    }
    return $values
}

proc rf::print_figures {figures} {
    dict for {name value} $figures {
        puts [format "%s = %.3f" $name $value]
    }
}
