# Writes a synthetic linearity run folder from a table of lines "range power_dbm
# gain_db ?source_dbm?": the deck's index and one file of v(emf) v(rfout) for each
# line. Each file holds 41.2 cycles at 2 GHz on steps alternating between 7 and
# 10 ps. The output carries a 1 mV offset and a third harmonic at 30 % of its
# fundamental. source_dbm, where given, is the power the source really delivers.

proc linearityTone {time amplitude phase} {
    expr {$amplitude * sin(2.0 * acos(-1) * 2e9 * $time + $phase)}
}

proc writeLinearityRun {path sourceDbm gainDb} {
    set source [expr {2.0 * sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** ($sourceDbm / 10.0))}]
    set output [expr {0.5 * $source * 10.0 ** ($gainDb / 20.0)}]
    set handle [open $path w]
    set time 100e-9
    set stop [expr {$time + 41.2 / 2e9}]
    set count 0
    while {$time <= $stop} {
        set emf [linearityTone $time $source 0.0]
        set out [expr {1e-3 + [linearityTone $time $output 1.1]
                       + 0.3 * $output * sin(3.0 * (2.0 * acos(-1) * 2e9 * $time + 1.1))}]
        puts $handle [format " %.9e %.9e %.9e %.9e " $time $emf $time $out]
        set time [expr {$time + ([incr count] % 2 ? 7e-12 : 10e-12)}]
    }
    close $handle
}

proc writeLinearityCase {table folder} {
    set handle [open $table]
    set rows [split [string trim [read $handle]] \n]
    close $handle

    set index [open [file join $folder linearity.txt] w]
    puts $index "range power_dbm file"
    set number 0
    foreach row $rows {
        lassign $row range power gain source
        if {$source eq ""} {
            set source $power
        }
        set name run_[incr number].txt
        writeLinearityRun [file join $folder $name] $source $gain
        puts $index "$range $power $name"
    }
    close $index
}
