#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rf.tcl]

# names in headroom.txt by figure; every name must be there exactly once
set groups {
    headroom_device_mv {m1_hi m2_hi reuse_hi follower_hi sink_hi m1_lo m2_lo m3_lo reuse_lo follower_lo sink_lo}
    headroom_copy_mv {copy_vcas copy_replica copy_loop}
    headroom_buffer_copy_mv {copy_buffer}
    out_min_v {out_hi out_lo}
}

proc least {values names} {
    set least {}
    foreach name $names {
        if {![dict exists $values $name]} {
            rf::fail "headroom.txt: no $name"
        }
        set value [dict get $values $name]
        if {$least eq "" || $value < $least} {
            set least $value
        }
    }
    return $least
}

if {[catch {
    if {[llength $argv] > 1} {
        rf::fail "usage: headroom.tcl ?run_folder?"
    }
    set values [rf::read_named [file join [rf::run_folder $argv] headroom.txt]]

    set known [concat {*}[dict values $groups]]
    foreach name [dict keys $values] {
        if {$name ni $known} {
            rf::fail "headroom.txt: unknown name $name"
        }
    }

    set figures [dict create]
    dict for {figure names} $groups {
        set value [least $values $names]
        if {[string match *_mv $figure]} {
            set value [expr {1e3 * $value}]
        }
        dict set figures $figure $value
    }
} message]} {
    puts stderr "headroom: $message"
    exit 1
}

rf::print_figures $figures
