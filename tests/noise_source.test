package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The noise bench's own source resistor line, alone with a noiseless load,
# must read a noise factor of exactly one at every circuit temperature. ngspice
# offsets the line's instance temp by TNOM, so with TNOM raised the source warms.
proc sourceFactor {temperature {tnom ""}} {
    set handle [open [file join $::root benches noise.sp]]
    set text [read $handle]
    close $handle
    if {![regexp -line {^rsource .*$} $text line]} {
        error "no rsource line in benches/noise.sp"
    }
    set folder [::tcltest::makeDirectory noise_source_$temperature]
    set deck [file join $folder source.sp]
    set handle [open $deck w]
    puts $handle "noise source alone\n.temp $temperature\nvsource source 0 dc 0 ac 1\n$line\nrload rfin 0 1e9 noisy=0"
    if {$tnom ne ""} {
        puts $handle ".options tnom=$tnom"
    }
    puts $handle ".control\nset num_threads=1\nnoise v(rfin) vsource lin 1 2e9 2e9\nsetplot noise1\nwrdata [file join $folder noise.txt] inoise_spectrum\n.endc\n.end"
    close $handle
    exec ngspice -b $deck
    set code [catch {exec tclsh [file join $::root scripts noise.tcl] $folder} output]
    file delete -force $folder
    if {$code || ![regexp {^nf_db = (\S+)$} [string trim $output] -> figure]} {
        error "noise.tcl: $output"
    }
    return $figure
}

foreach temperature {-40 27 85} {
    test noise-source-$temperature "the bench source reads 0 dB at $temperature C" -body {
        expr {abs([sourceFactor $temperature]) < 0.005}
    } -result 1
}

# TNOM of 50 C puts the source at 290 K + 23 K, so F = 313.15 / 290, 0.334 dB
test noise-source-tnom {the instance temp follows TNOM} -body {
    expr {abs([sourceFactor 27 50] - 0.334) < 0.005}
} -result 1
