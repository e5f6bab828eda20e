# prints power_mw, the larger supply power of the two ranges, from power.txt

proc readPowers {path} {
    if {![file readable $path]} {
        error "no power file: $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set powers [dict create]
    foreach line $lines {
        if {[llength $line] != 2} {
            error "unreadable line in $path: $line"
        }
        lassign $line name value
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "not a number in $path: $line"
        }
        dict set powers $name $value
    }
    foreach name {power_hi_mw power_lo_mw} {
        if {![dict exists $powers $name]} {
            error "$name missing from $path"
        }
    }
    return $powers
}

proc largerPower {powers} {
    set high [dict get $powers power_hi_mw]
    set low [dict get $powers power_lo_mw]
    return [expr {$high > $low ? $high : $low}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set folder [expr {[llength $argv] ? [lindex $argv 0] : [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]}]
    if {[catch {readPowers [file join $folder power.txt]} powers]} {
        puts stderr "power: $powers"
        exit 1
    }
    puts "power_mw = [format %.4g [largerPower $powers]]"
}
