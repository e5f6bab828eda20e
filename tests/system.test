package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests cases system_case.tcl]

proc runSystem {amplitudes tauLow tauHigh {windowCount 3} {third 0.0}} {
    set folder [::tcltest::makeDirectory system_case]
    writeSystemCase [file join $folder system.txt] $amplitudes $tauLow $tauHigh $windowCount $third
    set code [catch {exec tclsh [file join $::root scripts system.tcl] $folder 2>@1} output]
    file delete -force $folder
    list $code $output
}

proc figure {output name} {
    regexp -line "^$name = (\\S+)\$" $output -> value
    return $value
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test system-known {gain of three and one, settling of 2.3 tau} -body {
    lassign [runSystem {1.5e-3 0.5e-3 1.5e-3} 100e-9 50e-9] code output
    list $code [near [figure $output gain_hi_db] 9.542 0.01] [near [figure $output gain_lo_db] 0.0 0.01] \
        [near [figure $output settle_lo_ns] 230.3 2] [near [figure $output settle_hi_ns] 115.1 2] \
        [near [figure $output settle_ns] 230.3 2]
} -result {0 1 1 1 1 1}

test system-low-gain-sign {a low range that loses 6 dB reads negative} -body {
    lassign [runSystem {1.5e-3 0.25e-3 1.5e-3} 100e-9 50e-9] code output
    near [figure $output gain_lo_db] -6.021 0.01
} -result 1

test system-worst-first {the lower high-range window first} -body {
    lassign [runSystem {1.2e-3 0.5e-3 1.5e-3} 50e-9 100e-9] code output
    list [near [figure $output gain_hi_db] 7.604 0.01] [near [figure $output settle_ns] 230.3 2]
} -result {1 1}

test system-worst-last {the lower high-range window last} -body {
    lassign [runSystem {1.5e-3 0.5e-3 1.2e-3} 100e-9 50e-9] code output
    list [near [figure $output gain_hi_db] 7.604 0.01] [near [figure $output settle_ns] 230.3 2]
} -result {1 1}

# 10 mV decaying with 500 ns: still 1.35 mV off at the tone onset, 1 us after the
# switch, and 1.28 mV off on average over the window, the settled value taken. The
# gate leaves the 1 mV band about that value at 500 ns ln(10 / 2.28) = 740.2 ns;
# judged against its own onset value it would read 723 ns.
test system-settle-slow {settling is judged against the settled value} -body {
    lassign [runSystem {1.5e-3 0.5e-3 1.5e-3} 500e-9 50e-9] code output
    list $code [near [figure $output settle_lo_ns] 740.2 3]
} -result {0 1}

test system-harmonic {a third harmonic of 1 % reads -40 dBc} -body {
    lassign [runSystem {1.5e-3 0.5e-3 1.5e-3} 100e-9 50e-9 3 0.01] code output
    list $code [near [figure $output harmonic3_dbc] -40.0 0.05] [near [figure $output gain_hi_db] 9.542 0.01]
} -result {0 1 1}

test system-two-windows {a missing window fails} -body {
    lindex [runSystem {1.5e-3 0.5e-3 1.5e-3} 100e-9 50e-9 2] 0
} -result 1

test system-missing-file {a missing file fails} -body {
    catch {exec tclsh [file join $root scripts system.tcl] [file join $root tests cases no_such_folder] 2>@1}
} -result 1

test system-garbled {a garbled line fails} -body {
    set folder [::tcltest::makeDirectory system_garbled]
    set handle [open [file join $folder system.txt] w]
    puts $handle "0 0 0 0 0 0 0 0 0 0"
    puts $handle "1e-9 0 1e-9 0 1e-9 0x 1e-9 0 1e-9 0"
    close $handle
    set code [catch {exec tclsh [file join $root scripts system.tcl] $folder 2>@1}]
    file delete -force $folder
    set code
} -result 1
