package require tcltest
namespace import ::tcltest::*

namespace eval ::modeltest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cases [file join $root tests cases]
}
source [file join $::modeltest::root scripts model_bench.tcl]

proc ::modeltest::near {value target tolerance} {
    expr {abs($value - $target) <= $tolerance}
}

proc ::modeltest::near_complex {value target tolerance} {
    expr {[near [lindex $value 0] [lindex $target 0] $tolerance]
          && [near [lindex $value 1] [lindex $target 1] $tolerance]}
}

# a scratch copy of a case folder with one file replaced or removed
proc ::modeltest::altered {case file text} {
    variable cases
    variable root
    set folder [file join $root build tests model_altered]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory [file join $cases $case] *.txt] {
        file copy -force $path $folder
    }
    if {$text eq ""} {
        file delete [file join $folder $file]
    } else {
        set channel [open [file join $folder $file] w]
        puts $channel $text
        close $channel
    }
    return $folder
}

# two-port from two excitations

test model-two-port-known {Z of a complex T network comes back from any two excitations} -body {
    set z11 {30.0 10.0}
    set z21 {20.0 -5.0}
    set z22 {40.0 15.0}
    set excite {{i1 i2} {
        upvar z11 z11 z21 z21 z22 z22
        list [rf::cadd [rf::cmul $z11 $i1] [rf::cmul $z21 $i2]] \
             [rf::cadd [rf::cmul $z21 $i1] [rf::cmul $z22 $i2]] $i1 $i2
    }}
    set first [apply $excite {0.02 0.0} {-0.004 0.001}]
    set second [apply $excite {0.0 0.003} {1.0 0.0}]
    set forward [model_bench::two_port $first $second]
    set backward [model_bench::two_port $second $first]
    list [modeltest::near_complex [lindex $forward 0] $z11 1e-9] \
         [modeltest::near_complex [lindex $forward 2] $z21 1e-9] \
         [modeltest::near_complex [lindex $forward 3] $z22 1e-9] \
         [modeltest::near_complex [lindex $backward 1] $z21 1e-9]
} -result {1 1 1 1}

test model-two-port-dependent {two excitations in proportion fail} -body {
    model_bench::two_port {{1.0 0.0} {0.5 0.0} {0.01 0.0} {0.0 0.0}} {{2.0 0.0} {1.0 0.0} {0.02 0.0} {0.0 0.0}}
} -returnCodes error -match glob -result {*not independent*}

# blocks on ngspice runs of a 3 dB pad

test model-protection-pad {the 3 dB pad reads its Z-parameters, 50 ohm and 3 dB} -body {
    set protection [model_bench::protection [file join $::modeltest::cases model_pad]]
    list [modeltest::near_complex [dict get $protection z11] {150.48 0.0} 0.01] \
         [modeltest::near_complex [dict get $protection z21] {141.93 0.0} 0.01] \
         [modeltest::near_complex [dict get $protection zp] {50.0 0.0} 0.01] \
         [modeltest::near [expr {10 * log10([dict get $protection f])}] 3.00 0.01]
} -result {1 1 1 1}

test model-protection-reactive {the inductor in the input arm shows in z11 with its sign} -body {
    set protection [model_bench::protection [file join $::modeltest::cases model_reactive]]
    list [modeltest::near_complex [dict get $protection z11] {150.48 12.566} 0.01] \
         [modeltest::near_complex [dict get $protection z22] {150.48 0.0} 0.01]
} -result {1 1}

test model-buffer-pad {the pad as a buffer: 50 ohm in and out, -3.00 dB into the load} -body {
    set buffer [model_bench::buffer [file join $::modeltest::cases model_pad]]
    list [modeltest::near_complex [dict get $buffer zin] {50.0 0.0} 0.01] \
         [modeltest::near_complex [dict get $buffer zout] {50.0 0.0} 0.01] \
         [modeltest::near [dict get $buffer gain_db] -3.00 0.01] \
         [modeltest::near_complex [dict get $buffer av] {1.4159 0.0} 0.001] \
         [modeltest::near_complex [dict get $buffer ydd] {0.02 0.0} 1e-6]
} -result {1 1 1 1 1}

test model-amplifier-pad {the pad as an amplifier, its output impedance with the load opened} -body {
    set amplifier [model_bench::amplifier [file join $::modeltest::cases model_pad] hi 50.0]
    list [modeltest::near_complex [dict get $amplifier zin] {50.0 0.0} 0.01] \
         [modeltest::near_complex [dict get $amplifier av] {0.70795 0.0} 0.0001] \
         [modeltest::near_complex [dict get $amplifier zout] {50.0 0.0} 0.01] \
         [modeltest::near [expr {10 * log10([dict get $amplifier f])}] 3.00 0.01] \
         [modeltest::near_complex [dict get $amplifier tin] {20.725 0.0} 0.001] \
         [modeltest::near_complex [dict get $amplifier tout] {20.725 0.0} 0.001]
} -result {1 1 1 1 1 1}

test model-amplifier-source {the noise factor follows the source resistance given} -body {
    set amplifier [model_bench::amplifier [file join $::modeltest::cases model_pad] hi 25.0]
    modeltest::near [expr {10 * log10([dict get $amplifier f])}] 6.01 0.01
} -result 1

test model-chain-pad {the whole chain's S21 and noise figure} -body {
    set chain [model_bench::chain [file join $::modeltest::cases model_pad] hi]
    list [modeltest::near [dict get $chain gain_db] -3.00 0.01] \
         [modeltest::near [dict get $chain nf_db] 3.00 0.01]
} -result {1 1}

test model-chain-reactive {S11 of the pad with 1 nH in front} -body {
    set chain [model_bench::chain [file join $::modeltest::cases model_reactive] hi]
    modeltest::near [dict get $chain s11_db] -18.08 0.01
} -result 1

# missing and garbled inputs

test model-missing-file {a missing injection run fails} -body {
    model_bench::protection [modeltest::altered model_pad protection_inject.txt ""]
} -returnCodes error -match glob -result {*cannot read*protection_inject.txt*}

test model-two-points {a run with two frequencies fails} -body {
    model_bench::buffer [modeltest::altered model_pad buffer_source.txt \
        " 2.0e9 0.5 0 2.0e9 0.35 0 2.0e9 -0.01 0\n 3.0e9 0.5 0 3.0e9 0.35 0 3.0e9 -0.01 0"]
} -returnCodes error -match glob -result {*2 points where one was run*}

test model-wrong-frequency {a run at another frequency fails} -body {
    model_bench::buffer [modeltest::altered model_pad buffer_source.txt \
        " 1.0e9 0.5 0 1.0e9 0.35 0 1.0e9 -0.01 0"]
} -returnCodes error -match glob -result {*not at 2 GHz*}

test model-garbled-noise {a garbled noise density fails} -body {
    model_bench::amplifier [modeltest::altered model_pad lna_hi_noise.txt " 2.0e9 1.2x-09"] hi 50.0
} -returnCodes error -match glob -result {*garbled*}

test model-noise-below-one {a noise density under the source's own fails} -body {
    model_bench::chain [modeltest::altered model_pad chain_hi_noise.txt " 2.0e9 5e-10"] hi
} -returnCodes error -match glob -result {*below one*}

test model-not-reciprocal {a protection that is not reciprocal fails} -body {
    # the injection run scaled, as if the core node's current were read wrong
    model_bench::protection [modeltest::altered model_pad protection_inject.txt \
        " 2.0e9 70.795 0 2.0e9 100.0 0 2.0e9 1.41590 0"]
} -returnCodes error -match glob -result {*not reciprocal*}

# terminations and parameters

test model-branch-inductive {a positive reactance becomes an inductor} -body {
    lassign [model_bench::branch {45.0 12.566}] resistance inductance capacitance
    list $resistance [modeltest::near $inductance 1e-9 1e-12] $capacitance
} -result {45.0 1 1.0}

test model-branch-capacitive {a negative reactance becomes a capacitor} -body {
    lassign [model_bench::branch {45.0 -79.577}] resistance inductance capacitance
    list $resistance $inductance [modeltest::near $capacitance 1e-12 1e-15]
} -result {45.0 0.0 1}

test model-feed-known {a 50 ohm source behind a 6 dB divider is two 100 ohm branches} -body {
    lassign [model_bench::feed_branches {50.0 0.0} {0.5 0.0}] series shunt
    list [modeltest::near_complex $series {100.0 0.0} 1e-9] [modeltest::near_complex $shunt {100.0 0.0} 1e-9]
} -result {1 1}

test model-feed-recombined {the branches give back the output impedance and the transfer} -body {
    set zp {40.0 30.0}
    set hp {0.6 -0.5}
    lassign [model_bench::feed_branches $zp $hp] series shunt
    set sum [rf::cadd $series $shunt]
    list [modeltest::near_complex [rf::cdiv [rf::cmul $series $shunt] $sum] $zp 1e-9] \
        [modeltest::near_complex [rf::cdiv $shunt $sum] $hp 1e-9]
} -result {1 1}

test model-feed-gain {a transfer above one needs a negative shunt and fails} -body {
    model_bench::feed_branches {50.0 0.0} {1.2 0.0}
} -returnCodes error -match glob -result {*shunt branch*not positive*}

test model-feed-inverted {an inverting transfer needs a negative series branch and fails} -body {
    model_bench::feed_branches {50.0 0.0} {-0.5 0.0}
} -returnCodes error -match glob -result {*series branch*not positive*}

test model-parameters {every parameter is written once, in the harness's layout} -body {
    set protection [dict create z11 {150.5 0.0} z21 {141.9 -1.5} z22 {150.5 0.0} f 1.995]
    set buffer [dict create zin {20.0 -450.0} zout {15.7 2.0} av {0.8 -0.05} ydd {0.014 0.0}]
    set amplifiers [dict create \
        hi [dict create zin {45.0 -16.8} av {-8.5 3.0} zout {150.0 -60.0} f 2.3 tin {0.2 -0.3} tout {-1.7 -3.1}] \
        lo [dict create zin {35.2 -15.4} av {-2.0 0.7} zout {110.0 -40.0} f 4.0 tin {0.2 -0.4} tout {0.0 -1.5}]]
    set text [model_bench::parameters $protection $buffer $amplifiers {hi 3.1 lo 2.9}]
    set entries [split $text \n]
    list [llength $entries] [lindex $entries 0] [lindex $entries 3] [lindex $entries end] \
        [string index $text end]
} -result {39 .PROT_Z11_RE(150.5), .PROT_Z21_IM(-1.5), .BUF_LO_F(2.9) )}

# the model's report

test model-report-known {the six figures are read} -body {
    set figures [model_bench::read_report "model_gain_hi_db = 14.1\nmodel_s11_hi_db = -20.3\nmodel_nf_hi_db = 3.94\nmodel_gain_lo_db = 0.49\nmodel_s11_lo_db = -16.4\nmodel_nf_lo_db = 9.42\n"]
    list [dict get $figures model_gain_hi_db] [dict get $figures model_s11_lo_db]
} -result {14.1 -16.4}

test model-report-missing {a report without the low-range noise figure fails} -body {
    model_bench::read_report "model_gain_hi_db = 14.1\nmodel_s11_hi_db = -20.3\nmodel_nf_hi_db = 3.94\nmodel_gain_lo_db = 0.49\nmodel_s11_lo_db = -16.4\n"
} -returnCodes error -match glob -result {*no model_nf_lo_db*}

test model-report-nan {a report with a NaN fails} -body {
    model_bench::read_report "model_gain_hi_db = nan\n"
} -returnCodes error -match glob -result {*value nan*}

test model-report-garbled {an unexpected line fails} -body {
    model_bench::read_report "model_gain_hi_db = 14.1\nVCD info: dumpfile opened\n"
} -returnCodes error -match glob -result {*not understood*}

# figures

test model-error-both-orders {the gain error is a magnitude whichever side the model lies} -body {
    set protection [dict create zp {50.0 0.0} hp {0.70795 0.0}]
    set buffer [dict create gain_db -4.65 zout {15.7 2.0}]
    set amplifiers [dict create hi [dict create zin {45.0 0.0} gain_db 19.0] \
        lo [dict create zin {35.0 0.0} gain_db 6.4]]
    set chains [dict create hi [dict create gain_db 14.4 s11_db -17.2 nf_db 3.9] \
        lo [dict create gain_db 0.45 s11_db -15.6 nf_db 9.4]]
    set model [dict create model_gain_hi_db 14.1 model_s11_hi_db -20.3 model_nf_hi_db 3.94 \
        model_gain_lo_db 0.65 model_s11_lo_db -16.4 model_nf_lo_db 9.42]
    set figures [model_bench::figures $protection $buffer $amplifiers $chains $model]
    list [modeltest::near [dict get $figures gain_err_hi_db] 0.3 1e-9] \
         [modeltest::near [dict get $figures gain_err_lo_db] 0.2 1e-9] \
         [modeltest::near [dict get $figures protection_loss_db] 3.0 0.01]
} -result {1 1 1}

# wire loads

test model-wires-split {the wire loads of the IP go to the benches that hold their nets} -body {
    set loads [model_bench::wire_loads [file join $::modeltest::root netlist cavrin.spice]]
    list [model_bench::wire_cards $loads protection 0] [lindex [model_bench::wire_cards $loads lna vss] 0] \
        [llength [model_bench::wire_cards $loads lna vss]] [model_bench::wire_cards $loads buffer 0 _hi]
} -result {{{cwpad rfin 0 8f} {cwcore core 0 3f}} {cwg g vss 2f} 6 {{cwnbias_hi nbias_hi 0 10f} {cwbbias_hi bbias_hi 0 8f} {cwrfout_hi rfout_hi 0 10f}}}

test model-wires-unknown-net {a wire load on a net no bench holds fails} -body {
    model_bench::wire_cards {{cwd d 10f}} lna vss
} -returnCodes error -match glob -result {*belongs to no block bench*}

test model-wires-no-subcircuit {a netlist without subcircuit cavrin fails} -body {
    model_bench::wire_loads [file join $::modeltest::root netlist lna.spice]
} -returnCodes error -match glob -result {*no complete subcircuit cavrin*}

cleanupTests
