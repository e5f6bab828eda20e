#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval model_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable frequency 2e9
    variable reference 50.0

    # each wire load of netlist/cavrin.spice goes to the block benches that hold its net
    variable wire_blocks {
        rfin protection
        core protection
        g lna
        out lna
        hi lna
        hi_b lna
        vcas lna
        nbias {lna buffer}
        bbias buffer
        rfout buffer
    }

    variable figure_order {
        gain_err_hi_db gain_err_lo_db
        model_gain_hi_db chain_gain_hi_db model_gain_lo_db chain_gain_lo_db
        model_s11_hi_db chain_s11_hi_db model_s11_lo_db chain_s11_lo_db
        model_nf_hi_db chain_nf_hi_db model_nf_lo_db chain_nf_lo_db
        protection_loss_db lna_hi_rin_ohm lna_lo_rin_ohm lna_hi_gain_db lna_lo_gain_db
        buffer_gain_db buffer_rout_ohm
    }
}

# One point at 2 GHz of COUNT complex vectors, each written by wrdata as
# {f re im}. Returns the {re im} pairs.
proc model_bench::read_ac {path count} {
    variable frequency
    set name [file tail $path]
    set rows [rf::read_table $path [expr {3 * $count}]]
    if {[llength $rows] != 1} {
        rf::fail "$name: [llength $rows] points where one was run"
    }
    set row [lindex $rows 0]
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set at [lindex $row [expr {3 * $index}]]
        if {abs($at - $frequency) > 1e-6 * $frequency} {
            rf::fail "$name: vector [expr {$index + 1}] is at $at Hz, not at 2 GHz"
        }
        lappend values [lrange $row [expr {3 * $index + 1}] [expr {3 * $index + 2}]]
    }
    return $values
}

# noise factor from an input-referred density at 2 GHz, with the source's
# resistance at 290 K
proc model_bench::read_noise {path resistance} {
    variable frequency
    set name [file tail $path]
    set rows [rf::read_table $path 2]
    if {[llength $rows] != 1} {
        rf::fail "$name: [llength $rows] points where one was run"
    }
    set density [lindex [rf::at_frequency $rows $frequency $name] 1]
    rf::checked_noise_factor $density $resistance $name
}

# Z-parameters from two excitations, each {v1 v2 i1 i2} with the currents
# flowing into the ports. Returns {z11 z12 z21 z22}.
proc model_bench::two_port {first second} {
    lassign $first v1a v2a i1a i2a
    lassign $second v1b v2b i1b i2b
    set det [rf::csub [rf::cmul $i1a $i2b] [rf::cmul $i1b $i2a]]
    if {[rf::cabs $det] == 0} {
        rf::fail "the two excitations are not independent"
    }
    set z11 [rf::cdiv [rf::csub [rf::cmul $v1a $i2b] [rf::cmul $v1b $i2a]] $det]
    set z12 [rf::cdiv [rf::csub [rf::cmul $v1b $i1a] [rf::cmul $v1a $i1b]] $det]
    set z21 [rf::cdiv [rf::csub [rf::cmul $v2a $i2b] [rf::cmul $v2b $i2a]] $det]
    set z22 [rf::cdiv [rf::csub [rf::cmul $v2b $i1a] [rf::cmul $v2a $i1b]] $det]
    list $z11 $z12 $z21 $z22
}

# current into a port from the bench source: wrdata gives i(vsource), which
# is negative while the source delivers
proc model_bench::source_current {current} {
    rf::csub {0.0 0.0} $current
}

# Protection from RFIN (port 1) to the core node (port 2): the source run feeds
# port 1 from 50 ohm with port 2 loaded by 50 ohm, the injection run drives
# 1 A into port 2 with the source at 0 V.
proc model_bench::protection {folder} {
    variable reference
    set load [list [expr {1.0 / $reference}] 0.0]

    lassign [read_ac [file join $folder protection_source.txt] 3] v1 v2 current
    set first [list $v1 $v2 [source_current $current] [rf::csub {0.0 0.0} [rf::cmul $v2 $load]]]
    lassign [read_ac [file join $folder protection_inject.txt] 3] v1 v2 current
    set second [list $v1 $v2 [source_current $current] [rf::csub {1.0 0.0} [rf::cmul $v2 $load]]]

    lassign [two_port $first $second] z11 z12 z21 z22
    if {[rf::cabs [rf::csub $z12 $z21]] > 0.01 * [rf::cabs $z21]} {
        rf::fail "protection: z12 $z12 and z21 $z21 differ, the two-port is not reciprocal"
    }
    set source [rf::cadd $z11 [list $reference 0.0]]
    dict create z11 $z11 z21 $z21 z22 $z22 \
        zp [rf::csub $z22 [rf::cdiv [rf::cmul $z21 $z21] $source]] \
        hp [rf::cdiv $z21 $source] \
        f [read_noise [file join $folder protection_noise.txt] $reference]
}

# Buffer from its input to RFOUT into 50 ohm. The injection run reads the
# output impedance in parallel with the 50 ohm load, which is taken off.
proc model_bench::buffer {folder} {
    variable reference
    lassign [read_ac [file join $folder buffer_source.txt] 3] vin vout current
    set zin [rf::cdiv $vin [source_current $current]]
    set gain [rf::cdiv $vout $vin]

    set injected [lindex [read_ac [file join $folder buffer_inject.txt] 3] 1]
    set admittance [rf::csub [rf::cdiv {1.0 0.0} $injected] [list [expr {1.0 / $reference}] 0.0]]
    set zout [rf::cdiv {1.0 0.0} $admittance]

    # open-circuit gain of the Thevenin source that gives GAIN into the load
    set open [rf::cmul $gain [rf::cdiv [rf::cadd $zout [list $reference 0.0]] [list $reference 0.0]]]

    # signal current drawn from the supply for each volt at the input
    set drawn [source_current [lindex [read_ac [file join $folder buffer_supply.txt] 1] 0]]
    dict create zin $zin zout $zout av $open ydd [rf::cdiv $drawn $vin] \
        gain_db [rf::db20 [rf::cabs $gain]]
}

# Amplifier of one range from the protection's output impedance into the
# buffer's input impedance. The injection run has the load opened and the
# source at 0 V, so it reads the output impedance with that source behind it.
# The supply run drives 1 A into VDD with the source at 0 V and the load on.
proc model_bench::amplifier {folder range sourceResistance} {
    lassign [read_ac [file join $folder lna_${range}_source.txt] 3] vin vout current
    set zin [rf::cdiv $vin [source_current $current]]
    set gain [rf::cdiv $vout $vin]
    lassign [read_ac [file join $folder lna_${range}_supply.txt] 3] tin tout
    lassign [read_ac [file join $folder lna_${range}_inject.txt] 3] vin vout current
    dict create zin $zin av $gain zout $vout tin $tin tout $tout \
        f [read_noise [file join $folder lna_${range}_noise.txt] $sourceResistance] \
        gain_db [rf::db20 [rf::cabs $gain]]
}

# whole IP of one range, 50 ohm at both ends, source EMF of 1 V
proc model_bench::chain {folder range} {
    variable reference
    lassign [read_ac [file join $folder chain_${range}_source.txt] 3] vin vout current
    set zin [rf::cdiv $vin [source_current $current]]
    set s11 [rf::cdiv [rf::csub $zin [list $reference 0.0]] [rf::cadd $zin [list $reference 0.0]]]
    set s21 [rf::cmul {2.0 0.0} $vout]
    dict create gain_db [rf::db20 [rf::cabs $s21]] s11_db [rf::db20 [rf::cabs $s11]] \
        nf_db [expr {10.0 * log10([read_noise [file join $folder chain_${range}_noise.txt] $reference])}]
}

# Series R, L and C that make the impedance Z at 2 GHz: the reactance is an
# inductor or a capacitor, and the other element is a short (L of 0, C of 1 F).
proc model_bench::branch {z} {
    variable frequency
    lassign $z resistance reactance
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    if {$reactance >= 0} {
        list $resistance [expr {$reactance / $omega}] 1.0
    } else {
        list $resistance 0.0 [expr {-1.0 / ($omega * $reactance)}]
    }
}

# Series and shunt branches that stand for the protection in front of the
# amplifier: from a source at board ground through ZP / HP, then ZP / (1 - HP)
# to VSS, which give the output impedance ZP and the open-circuit transfer HP.
proc model_bench::feed_branches {zp hp} {
    set series [rf::cdiv $zp $hp]
    set shunt [rf::cdiv $zp [rf::csub {1.0 0.0} $hp]]
    foreach {name z} [list series $series shunt $shunt] {
        if {[lindex $z 0] <= 0} {
            rf::fail "the protection's $name branch [lindex $z 0] ohm is not positive"
        }
    }
    list $series $shunt
}

proc model_bench::branch_params {prefix z} {
    lassign [branch $z] resistance inductance capacitance
    format ".param %s_r=%.9g %s_l=%.9g %s_c=%.9g" $prefix $resistance $prefix $inductance $prefix $capacitance
}

# Reads the capacitors to VSS in subcircuit cavrin and returns
# {name net value} for each.
proc model_bench::wire_loads {path} {
    set lines [rf::read_lines $path]
    set inside 0
    set found 0
    set loads {}
    foreach line $lines {
        lassign $line number fields
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [string tolower [lindex $fields 1]] eq "cavrin"} {
            set inside 1
            set found 1
            continue
        }
        if {!$inside} continue
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {[string index $first 0] eq "c"} {
            if {[llength $fields] != 4 || [string tolower [lindex $fields 2]] ne "vss"} {
                rf::fail "[file tail $path] line $number: a wire load is a capacitor to VSS with a value"
            }
            lappend loads [list $first [string tolower [lindex $fields 1]] [lindex $fields 3]]
        }
    }
    if {!$found || $inside} {
        rf::fail "[file tail $path]: no complete subcircuit cavrin"
    }
    if {![llength $loads]} {
        rf::fail "[file tail $path]: subcircuit cavrin has no wire loads"
    }
    return $loads
}

# the wire-load cards of one block bench to its GROUND node; SUFFIX renames
# its nets, so that a bench with two copies of a block loads each
proc model_bench::wire_cards {loads block ground {suffix ""}} {
    variable wire_blocks
    set cards {}
    foreach load $loads {
        lassign $load name net value
        if {![dict exists $wire_blocks $net]} {
            rf::fail "wire load $name on net $net belongs to no block bench"
        }
        if {$block in [dict get $wire_blocks $net]} {
            lappend cards "$name$suffix $net$suffix $ground $value"
        }
    }
    return $cards
}

proc model_bench::write_file {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc model_bench::run_deck {folder deck} {
    variable root
    file copy -force [file join $root benches model $deck.sp] [file join $folder $deck.sp]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b -o $deck.log $deck.sp >@ stderr 2>@ stderr} message]
    cd $here
    if {$failed} {
        rf::fail "ngspice on $deck.sp failed ($message), see $deck.log"
    }
    set log [rf::read_lines [file join $folder $deck.log]]
    foreach line $log {
        lassign $line number fields
        if {[string match -nocase "error*" [lindex $fields 0]]} {
            rf::fail "$deck.log line $number: [join $fields]"
        }

        # ngspice falls back to a transient operating point, which is not settled
        if {[join $fields] eq "Note: Transient op started"} {
            rf::fail "$deck.log line $number: no dc operating point, ngspice fell back to a transient one"
        }
    }
}

# the model's parameter overrides, one `.NAME(value)` a line
proc model_bench::parameters {protection buffer amplifiers bufferNoise} {
    set values {}
    foreach {name key} {Z11 z11 Z21 z21 Z22 z22} {
        lassign [dict get $protection $key] re im
        lappend values PROT_${name}_RE $re PROT_${name}_IM $im
    }
    lappend values PROT_F [dict get $protection f]
    foreach range {hi lo} {
        set upper [string toupper $range]
        foreach {name key} {ZIN zin AV av ZOUT zout TIN tin TOUT tout} {
            lassign [dict get $amplifiers $range $key] re im
            lappend values LNA_${upper}_${name}_RE $re LNA_${upper}_${name}_IM $im
        }
        lappend values LNA_${upper}_F [dict get $amplifiers $range f]
    }
    foreach {name key} {ZIN zin AV av ZOUT zout YDD ydd} {
        lassign [dict get $buffer $key] re im
        lappend values BUF_${name}_RE $re BUF_${name}_IM $im
    }
    foreach range {hi lo} {
        lappend values BUF_[string toupper $range]_F [dict get $bufferNoise $range]
    }
    set lines {}
    foreach {name value} $values {
        lappend lines [format ".%s(%.9g)" $name $value]
    }
    return [join $lines ",\n"]
}

# model figures from the report harness's "name = value" lines
proc model_bench::read_report {text} {
    set names {model_gain_hi_db model_s11_hi_db model_nf_hi_db model_gain_lo_db model_s11_lo_db model_nf_lo_db}
    set figures [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name field]} {
            rf::fail "model report line $number not understood: $line"
        }
        if {$name ni $names} {
            rf::fail "model report line $number: unknown figure $name"
        }
        if {[dict exists $figures $name]} {
            rf::fail "model report line $number: $name given twice"
        }
        dict set figures $name [rf::number $field "model report line $number"]
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            rf::fail "model report has no $name"
        }
    }
    return $figures
}

proc model_bench::run_model {folder} {
    variable root
    set binary [file join $folder cavrin_report.vvp]
    if {[catch {exec iverilog -g2012 -I $folder -o $binary \
            [file join $root model cavrin.sv] [file join $root model cavrin_report.sv] 2>@1} message]} {
        rf::fail "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $binary 2>@ stderr} output]} {
        rf::fail "the model run failed: $output"
    }
    read_report $output
}

proc model_bench::figures {protection buffer amplifiers chains model} {
    set figures [dict create]
    foreach range {hi lo} {
        foreach name {gain s11 nf} {
            dict set figures model_${name}_${range}_db [dict get $model model_${name}_${range}_db]
            dict set figures chain_${name}_${range}_db [dict get $chains $range ${name}_db]
        }
        dict set figures gain_err_${range}_db \
            [expr {abs([dict get $model model_gain_${range}_db] - [dict get $chains $range gain_db])}]
        dict set figures lna_${range}_rin_ohm [lindex [dict get $amplifiers $range zin] 0]
        dict set figures lna_${range}_gain_db [dict get $amplifiers $range gain_db]
    }

    # insertion loss of the protection between 50 ohm ports
    variable reference
    set zp [dict get $protection zp]
    set through [rf::cmul [rf::cmul {2.0 0.0} [dict get $protection hp]] \
        [rf::cdiv [list $reference 0.0] [rf::cadd $zp [list $reference 0.0]]]]
    dict set figures protection_loss_db [expr {-[rf::db20 [rf::cabs $through]]}]
    dict set figures buffer_gain_db [dict get $buffer gain_db]
    dict set figures buffer_rout_ohm [lindex [dict get $buffer zout] 0]
    return $figures
}

proc model_bench::main {arguments} {
    variable root
    global env
    if {[llength $arguments]} {
        rf::fail "usage: model_bench.tcl, run by signoff with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set"
    }
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || $env($name) eq ""} {
            rf::fail "$name is not set"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST)] {
        if {![file readable $path]} {
            rf::fail "cannot read $path"
        }
    }
    foreach tool {ngspice iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            rf::fail "$tool is not on PATH"
        }
    }

    # shared includes and the simulator's start-up file
    set includes [list ".include [file normalize $env(SIGNOFF_HEADER)]" \
        ".include [file normalize $env(SIGNOFF_NETLIST)]"]
    foreach netlist {cavrin lna line70 pad_model} {
        lappend includes ".include [file join $root netlist $netlist.spice]"
    }
    write_file [file join $folder model.inc] $includes
    write_file [file join $folder .spiceinit] {
        "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set ngbehavior=hsa"
    }
    set loads [wire_loads [file join $root netlist cavrin.spice]]
    # the amplifier deck has the package, so its VSS is a node of its own
    write_file [file join $folder wires_protection.inc] [wire_cards $loads protection 0]
    write_file [file join $folder wires_lna.inc] [wire_cards $loads lna vss]
    write_file [file join $folder wires_buffer.inc] [wire_cards $loads buffer 0]
    write_file [file join $folder wires_buffer_noise.inc] \
        [concat [wire_cards $loads buffer 0 _hi] [wire_cards $loads buffer 0 _lo]]

    # blocks alone, each fed and loaded as in the whole IP
    foreach old [glob -nocomplain -directory $folder *.txt] {
        file delete $old
    }
    run_deck $folder protection
    set protection [protection $folder]
    run_deck $folder buffer
    set buffer [buffer $folder]

    set source [dict get $protection zp]
    if {[lindex $source 0] <= 0} {
        rf::fail "the protection's output resistance [lindex $source 0] ohm is not positive"
    }
    lassign [feed_branches $source [dict get $protection hp]] series shunt
    write_file [file join $folder terminations_lna.inc] [list \
        [branch_params source $series] [branch_params shunt $shunt] \
        [branch_params load [dict get $buffer zin]]]
    run_deck $folder lna

    # The deck's source sees the input through the transfer hp, so its noise
    # is read against the output resistance over |hp| squared.
    set referred [expr {[lindex $source 0] / [rf::cabs [dict get $protection hp]] ** 2}]
    set amplifiers [dict create]
    foreach range {hi lo} {
        dict set amplifiers $range [amplifier $folder $range $referred]
    }

    set params {}
    foreach range {hi lo} {
        set zout [dict get $amplifiers $range zout]
        if {[lindex $zout 0] <= 0} {
            rf::fail "the $range range's output resistance [lindex $zout 0] ohm is not positive"
        }
        lappend params [branch_params source_$range $zout]
    }
    write_file [file join $folder terminations_buffer.inc] $params
    run_deck $folder buffer_noise
    set bufferNoise [dict create]
    foreach range {hi lo} {
        dict set bufferNoise $range [read_noise [file join $folder buffer_${range}_noise.txt] \
            [lindex [dict get $amplifiers $range zout] 0]]
    }

    # the model on those parameters
    write_file [file join $folder cavrin_params.svh] \
        [list [parameters $protection $buffer $amplifiers $bufferNoise]]
    set model [run_model $folder]

    # the whole IP on transistors, the reference
    run_deck $folder chain
    set chains [dict create hi [chain $folder hi] lo [chain $folder lo]]

    figures $protection $buffer $amplifiers $chains $model
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_bench::main $argv} figures]} {
        puts stderr "model: $figures"
        exit 1
    }
    foreach name $model_bench::figure_order {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}
