#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] rf.tcl]

namespace eval plots {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable work [file join $root build gnuplot]

    # the ESD gate peaks are highest at the hot end
    variable zap_temp 85

    variable terminal {set terminal pngcairo size 640,440 font "DejaVu Sans,10" noenhanced}
    variable high "#1f5fa8"
    variable low "#d9731a"
    variable limit "#c00000"
    variable grid "#b8b8b8"
}

# reflection coefficient of a normalised impedance {r x}
proc plots::reflection {impedance} {
    lassign $impedance r x
    set denominator [expr {($r + 1.0) ** 2 + $x ** 2}]
    if {$denominator == 0} {
        rf::fail "impedance {$r $x} has no reflection coefficient"
    }
    list [expr {($r * $r + $x * $x - 1.0) / $denominator}] [expr {2.0 * $x / $denominator}]
}

# unit circle, resistance circles and reactance arcs as polylines of {re im}
proc plots::smith_grid {} {
    set lines {}
    foreach r {0 0.2 0.5 1 2} {
        set centre [expr {$r / (1.0 + $r)}]
        set radius [expr {1.0 / (1.0 + $r)}]
        set line {}
        for {set step 0} {$step <= 120} {incr step} {
            set angle [expr {$step * 3.0 * acos(-1) / 180.0}]
            lappend line [list [expr {$centre + $radius * cos($angle)}] [expr {$radius * sin($angle)}]]
        }
        lappend lines $line
    }

    # each arc runs from the rim at r = 0 to the open circuit
    foreach x {0.2 0.5 1 2 -0.2 -0.5 -1 -2} {
        set line {}
        for {set step 0} {$step < 100} {incr step} {
            set t [expr {$step / 100.0}]
            lappend line [reflection [list [expr {$t / (1.0 - $t)}] $x]]
        }
        lappend line {1.0 0.0}
        lappend lines $line
    }

    lappend lines {{-1.0 0.0} {1.0 0.0}}
    return $lines
}

# rows of {GHz re(S11) im(S11) S11_dB S21_dB}
proc plots::sparam_series {points} {
    set rows {}
    foreach point $points {
        lassign $point frequency s11 s21
        lappend rows [list [expr {$frequency / 1e9}] {*}$s11 \
            [rf::db20 [rf::cabs $s11]] [rf::db20 [rf::cabs $s21]]]
    }
    return $rows
}

# rows of {GHz NF_dB} from input-referred noise densities
proc plots::nf_series {path resistance} {
    set what [file tail $path]
    set rows {}
    foreach row [rf::read_table $path 2] {
        lassign $row frequency density
        set factor [rf::checked_noise_factor $density $resistance \
            "$what at [expr {$frequency / 1e9}] GHz"]
        lappend rows [list [expr {$frequency / 1e9}] [expr {10.0 * log10($factor)}]]
    }
    return $rows
}

# Rows of {ns gate rail} from a wrdata of the gate and the rail. The ND zap is
# plotted as VDD minus each node, which is how its limit reads.
proc plots::zap_series {path sign} {
    set what [file tail $path]
    set rows {}
    foreach row [rf::read_series $path 2] {
        lassign $row time gate rail
        lappend rows [list [expr {$time * 1e9}] [expr {$sign * $gate}] [expr {$sign * $rail}]]
    }
    if {[llength $rows] < 2} {
        rf::fail "$what: [llength $rows] time point"
    }
    return $rows
}

proc plots::peak {rows column} {
    set peak -Inf
    foreach row $rows {
        set value [lindex $row $column]
        if {$value > $peak} {
            set peak $value
        }
    }
    return $peak
}

# what the run simulated for the core, from signoff's cell listing
proc plots::netlist_of {folder} {
    set path [file join $folder cells.spice]
    if {![file isfile $path]} {
        rf::fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\* cavrin_core, extracted by the project$} $text]} {
        return "extracted core"
    }
    if {[regexp -line {^\* cavrin_core$} $text]} {
        return "core schematic"
    }
    rf::fail "$path does not list cavrin_core"
}

proc plots::bench_folder {run bench where} {
    set folder [file join $run spec $bench $where]
    if {![file isdirectory $folder]} {
        rf::fail "no $bench run at $where in $run"
    }
    return $folder
}

# rows of numbers, where an empty row ends a line segment
proc plots::write_rows {name rows} {
    variable work
    set path [file join $work $name]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [join [lmap value $row {format %.6g $value}] " "]
    }
    close $channel
    return $path
}

proc plots::write_lines {name lines} {
    set rows {}
    foreach line $lines {
        lappend rows {*}$line {}
    }
    write_rows $name $rows
}

# Runs one gnuplot script and checks that a fresh PNG came out. The old PNG is
# removed first so that a failed run can't leave it standing.
proc plots::draw {name script png} {
    variable work
    variable terminal
    file delete $png
    set path [file join $work $name.gp]
    set channel [open $path w]
    puts $channel $terminal
    puts $channel "set output '$png'"
    puts $channel $script
    puts $channel "unset output"
    close $channel

    if {[catch {exec gnuplot $path} message]} {
        rf::fail "gnuplot on $path: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        rf::fail "gnuplot wrote no $png"
    }
    set channel [open $png rb]
    set signature [read $channel 8]
    close $channel
    if {$signature ne "\x89PNG\r\n\x1a\n"} {
        rf::fail "$png is not a PNG file"
    }
}

proc plots::title {what bench where netlist} {
    return "$what\\nsignoff sim $bench, $where, $netlist"
}

proc plots::make {run pngs corner} {
    variable work
    variable zap_temp
    variable high
    variable low
    variable limit
    variable grid

    if {![file isdirectory $run]} {
        rf::fail "run folder $run does not exist"
    }
    if {![file isdirectory $pngs]} {
        rf::fail "picture folder $pngs does not exist"
    }

    # read every input before drawing anything
    set folder [bench_folder $run sparam $corner]
    set sparam_netlist [netlist_of $folder]
    foreach range {hi lo} {
        set path [file join $folder sparam_$range.txt]
        set points($range) [rf::read_sparam $path]
        set figures($range) [rf::sparam_figures $path $range]
        set band($range) [rf::band $points($range) 0.5e9 3e9 "[file tail $path] S11 band"]
        set centre($range) [rf::at_frequency $points($range) 2e9 [file tail $path]]
    }

    set folder [bench_folder $run noise $corner]
    set noise_netlist [netlist_of $folder]
    set path [file join $folder noise.txt]
    set table [rf::read_table $path 2]
    foreach edge {0.5e9 3e9} {
        rf::at_frequency $table $edge [file tail $path]
    }
    set noise [nf_series $path 50.0]
    set nf [rf::nf_figure $path 50.0]

    foreach {bench sign} {esd_ps 1 esd_nd -1} {
        set folder [bench_folder $run $bench ${corner}_temp_$zap_temp]
        set zap_netlist($bench) [netlist_of $folder]
        set zap($bench) [zap_series [file join $folder $bench.txt] $sign]
    }

    file mkdir $work
    set grid_file [write_lines smith_grid.dat [smith_grid]]
    foreach range {hi lo} {
        set sparam_file($range) [write_rows sparam_$range.dat [sparam_series $points($range)]]
        set band_file($range) [write_rows band_$range.dat [sparam_series $band($range)]]
        set centre_file($range) [write_rows centre_$range.dat [sparam_series [list $centre($range)]]]
    }
    set noise_file [write_rows noise.dat $noise]
    foreach bench {esd_ps esd_nd} {
        # the log time axis takes no zero
        set later {}
        foreach row $zap($bench) {
            if {[lindex $row 0] > 0} {
                lappend later $row
            }
        }
        set zap_file($bench) [write_rows $bench.dat $later]
    }

    # S11 on the Smith chart, 0.5 to 3 GHz
    set labels {}
    foreach r {0.2 0.5 1 2} {
        lassign [reflection [list $r 0]] re
        append labels "set label '$r' at $re,0.02 left offset 0.2,0.4 font ',8' textcolor rgb '#707070'\n"
    }
    foreach x {0.5 1 2 -0.5 -1 -2} {
        lassign [reflection [list 0 $x]] re im
        set sign [expr {$x > 0 ? "" : "-"}]
        append labels "set label '${sign}j[expr {abs($x)}]' at [expr {1.08 * $re}],[expr {1.08 * $im}] center font ',8' textcolor rgb '#707070'\n"
    }
    set radius [expr {10.0 ** (-8.0 / 20.0)}]
    draw smith [subst {
set title "[title {S11, 0.5 to 3 GHz, both ranges} sparam $corner $sparam_netlist]"
set size ratio -1
unset border
unset xtics
unset ytics
set xrange \[-1.15:1.15\]
set yrange \[-1.15:1.15\]
set lmargin at screen 0.02
set rmargin at screen 0.72
set tmargin at screen 0.87
set bmargin at screen 0.01
set key at screen 0.99,0.5 right center spacing 1.4
$labels
set parametric
set trange \[0:2*pi\]
plot '$grid_file' using 1:2 with lines lc rgb '$grid' lw 1 notitle, \\
     $radius*cos(t), $radius*sin(t) with lines lc rgb '$limit' dt 2 lw 1.2 title 'limit -8 dB', \\
     '$band_file(hi)' using 2:3 with lines lc rgb '$high' lw 2 title 'high range', \\
     '$band_file(lo)' using 2:3 with lines lc rgb '$low' lw 2 title 'low range', \\
     '$centre_file(hi)' using 2:3 with points pt 7 ps 1.2 lc rgb '$high' title '2 GHz', \\
     '$centre_file(lo)' using 2:3 with points pt 7 ps 1.2 lc rgb '$low' notitle
}] [file join $pngs plot_s11_smith.png]

    # S11 in dB with the band and its limit
    draw s11_db [subst {
set title "[title {S11, both ranges} sparam $corner $sparam_netlist]"
set xlabel 'frequency (GHz)'
set ylabel 'S11 (dB)'
set xrange \[0:5\]
set yrange \[-30:0\]
set grid lc rgb '#e0e0e0'
set key bottom right box opaque
set object 1 rect from 0.5,graph 0 to 3,graph 1 behind fillcolor rgb '#eef2f8' fillstyle solid noborder
set label 'band 0.5 to 3 GHz' at 1.75,-1.5 center font ',9'
set arrow from 0.5,-8 to 3,-8 nohead lc rgb '$limit' dt 2 lw 1.5
plot '$sparam_file(hi)' using 1:4 with lines lc rgb '$high' lw 2 title 'high range', \\
     '$sparam_file(lo)' using 1:4 with lines lc rgb '$low' lw 2 title 'low range', \\
     NaN with lines lc rgb '$limit' dt 2 lw 1.5 title 'limit -8 dB'
}] [file join $pngs plot_s11_db.png]

    # S21 over the sweep
    set gain_hi [format %.2f [dict get $figures(hi) gain_hi_db]]
    set gain_lo [format %.2f [dict get $figures(lo) gain_lo_db]]
    draw s21_db [subst {
set title "[title {S21, both ranges} sparam $corner $sparam_netlist]"
set xlabel 'frequency (GHz)'
set ylabel 'S21 (dB)'
set xrange \[0:10\]
set grid lc rgb '#e0e0e0'
set key top right box opaque
set arrow from 2,graph 0 to 2,graph 1 nohead lc rgb '#808080' dt 3
set label '2 GHz' at 2,graph 0.04 left offset 0.5,0 font ',9'
plot '$sparam_file(hi)' using 1:5 with lines lc rgb '$high' lw 2 title 'high range', \\
     '$sparam_file(lo)' using 1:5 with lines lc rgb '$low' lw 2 title 'low range', \\
     '$centre_file(hi)' using 1:5 with points pt 7 ps 1.2 lc rgb '$high' title '$gain_hi dB at 2 GHz', \\
     '$centre_file(lo)' using 1:5 with points pt 7 ps 1.2 lc rgb '$low' title '$gain_lo dB at 2 GHz'
}] [file join $pngs plot_s21_db.png]

    # noise figure, high range
    set nf_text [format %.2f $nf]
    draw nf_db [subst {
set title "[title {noise figure, high range, 50 ohm source at 290 K} noise $corner $noise_netlist]"
set xlabel 'frequency (GHz)'
set ylabel 'NF (dB)'
set xrange \[0.5:3\]
set yrange \[0:6\]
set grid lc rgb '#e0e0e0'
set key bottom right box opaque
set arrow from 1.8,5 to 2.2,5 nohead lc rgb '$limit' lw 2.5
set label 'limit 5 dB at 2 GHz' at 2,5 center offset 0,0.9 font ',9' textcolor rgb '$limit'
plot '$noise_file' using 1:2 with linespoints pt 7 ps 0.5 lc rgb '$high' lw 2 title 'high range', \\
     '+' using (2):($nf) every ::0::0 with points pt 7 ps 1.4 lc rgb '$high' title '$nf_text dB at 2 GHz'
}] [file join $pngs plot_nf_db.png]

    # zaps, gate and rail on a log time axis
    foreach {bench mode gate rail} {
        esd_ps {PS zap, 2 kV HBM into RFIN against VSS} {gate against VSS} {VDD against VSS}
        esd_nd {ND zap, -2 kV HBM into RFIN against VDD} {VDD against gate} {VDD against VSS}
    } {
        set gate_peak [format %.2f [peak $zap($bench) 1]]
        set rail_peak [format %.2f [peak $zap($bench) 2]]
        draw $bench [subst {
set title "[title $mode $bench "$corner, $zap_temp C" $zap_netlist($bench)]"
set xlabel 'time (ns)'
set ylabel 'voltage (V)'
set logscale x
set xrange \[0.1:2000\]
set format x '%g'
set yrange \[-0.5:4.5\]
set grid lc rgb '#e0e0e0'
set key top right box opaque
plot '$zap_file($bench)' using 1:2 with lines lc rgb '$high' lw 2 title '$gate, peak $gate_peak V', \\
     '$zap_file($bench)' using 1:3 with lines lc rgb '$low' lw 2 title '$rail, peak $rail_peak V', \\
     3.6 with lines lc rgb '$limit' dt 2 lw 1.5 title 'limit 3.6 V'
}] [file join $pngs plot_$bench.png]
    }

    foreach name {s11_smith s11_db s21_db nf_db esd_ps esd_nd} {
        set png [file join $pngs plot_$name.png]
        puts "$png [file size $png] bytes"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[llength $argv] < 2 || [llength $argv] > 3} {
            rf::fail "usage: plots.tcl run_folder picture_folder ?corner?"
        }
        lassign $argv run pngs corner
        if {$corner eq ""} {
            set corner tt
        }
        plots::make $run $pngs $corner
    } message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
