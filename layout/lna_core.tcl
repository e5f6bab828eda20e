set root [pwd]
file mkdir $root/build/gds $root/build/mag

cellname rename (UNNAMED) lna_core

# drawing helpers, all in um

proc grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# metal pads are painted before the cut and overlap it by the given margin
proc via {kind x1 y1 x2 y2 {ex 0.04} {ey 0.04}} {
    switch $kind {
        1 {set lower m1; set upper m2}
        2 {set lower m2; set upper m3}
        3 {set lower m3; set upper m4}
    }
    rect $lower [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    rect $upper [expr {$x1 - $ex}] [expr {$y1 - $ey}] [expr {$x2 + $ex}] [expr {$y2 + $ey}]
    rect via$kind $x1 $y1 $x2 $y2
}

proc place {device x y args} {
    set cell [magic::gencell_makecell sky130::$device {*}$args]
    load lna_core
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    return $cell
}

# source and drain strip of a generated finger array, strapped to metal2
proc strip_via {x y1 y2} {
    via 1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# alternate gate pads joined by a metal1 bar with via1 along it
proc gate_bar {x1 x2 ylo} {
    rect m1 $x1 $ylo $x2 [expr {$ylo + 0.26}]
    rect m2 $x1 $ylo $x2 [expr {$ylo + 0.26}]
    rect via1 [expr {$x1 + 0.05}] $ylo [expr {$x2 - 0.05}] [expr {$ylo + 0.26}]
}

# poly, li and contacts along a row of gate ends, so that every finger is fed at both ends
proc gate_comb {x1 x2 y side fingers {reach 0.165}} {
    set ya [expr {$y - $side * $reach}]
    set yb [expr {$y + $side * 0.165}]
    rect poly [expr {$x1 - 0.165}] [expr {min($ya, $yb)}] [expr {$x2 + 0.165}] [expr {max($ya, $yb)}]
    rect li [expr {$x1 - 0.165}] [expr {$y - 0.085}] [expr {$x2 + 0.165}] [expr {$y + 0.085}]
    foreach x $fingers {
        rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set ring {guard 1 viagl 90 viagr 90 viagt 90 viagb 90}
set sidering {guard 1 viagl 90 viagr 90 viagt 0 viagb 0}

# finger centres whose gate the generator leaves open at the top and at the bottom, and
# the first and last finger
proc open_ends {n pitch} {
    set top {}
    set bottom {}
    for {set j 0} {$j < $n} {incr j} {
        set x [expr {($j - ($n - 1) / 2.0) * $pitch}]
        if {$j % 2 == 0} {lappend top $x} else {lappend bottom $x}
    }
    list $top $bottom [expr {-($n - 1) / 2.0 * $pitch}] [expr {($n - 1) / 2.0 * $pitch}]
}

# row centres
set y1 4.0
set yp 11.35
set yc 19.45
set top 24.0

# input device m1
set pitch 0.48
set n 100
place $nfet 0 $y1 w 5 l 0.15 nf $n {*}$ring
for {set s 0} {$s <= $n} {incr s} {
    set x [expr {($s - $n / 2.0) * $pitch}]
    if {$s % 2 == 0} {
        strip_via $x [expr {$y1 - 2.35}] [expr {$y1 - 0.25}]
    } else {
        strip_via $x [expr {$y1 + 0.25}] [expr {$y1 + 2.35}]
    }
}
set xring [expr {$n / 2.0 * $pitch + 0.57}]
foreach side {-1 1} {
    set x [expr {$side * $xring}]
    via 1 [expr {$x - 0.13}] [expr {$y1 - 2.35}] [expr {$x + 0.13}] [expr {$y1 - 0.25}]
}
set source [expr {$xring + 0.29}]
set drain [expr {($n / 2.0 - 1) * $pitch + 0.23}]
rect m2 -$source [expr {$y1 - 2.45}] $source [expr {$y1 - 0.15}]
rect m2 -$drain [expr {$y1 + 0.15}] $drain [expr {$y1 + 2.45}]

# the generator contacts alternate fingers at alternate ends, the comb adds the missing contacts
lassign [open_ends $n $pitch] top_open bottom_open x1 x2
gate_comb $x1 $x2 [expr {$y1 + 2.775}] 1 $top_open
gate_comb $x1 $x2 [expr {$y1 - 2.775}] -1 $bottom_open

gate_bar [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 + 2.66}]
gate_bar [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] [expr {$y1 - 2.92}]

# gate frame around the row, entered from the left spine, its outer edge is the cell edge
set frame [expr {$xring + 0.63}]
set left [expr {-($xring + 2.23)}]
rect m2 $left [expr {$y1 + 2.62}] [expr {-$left}] [expr {$y1 + 3.5}]
rect m2 $left [expr {$y1 - 3.5}] [expr {-$left}] [expr {$y1 - 2.62}]
rect m2 $left [expr {$y1 - 3.5}] -$frame [expr {$y1 + 3.5}]
rect m2 $frame [expr {$y1 - 3.5}] [expr {-$left}] [expr {$y1 + 3.5}]

# source lane to the ground rail
set reach [expr {int($n / 2.0 * $pitch / 3) * 3}]
for {set x -$reach} {$x <= $reach} {incr x 3} {
    via 2 [expr {$x - 0.5}] [expr {$y1 - 2.3}] [expr {$x + 0.5}] [expr {$y1 - 0.3}]
    via 3 [expr {$x - 0.5}] [expr {$y1 - 2.3}] [expr {$x + 0.5}] [expr {$y1 - 0.3}]
}

# reuse pmos mp
set pitch 0.49
set n 52
place $pfet 0 $yp w 5 l 0.2 nf $n {*}$ring
for {set s 0} {$s <= $n} {incr s} {
    set x [expr {($s - $n / 2.0) * $pitch}]
    if {$s % 2 == 0} {
        strip_via $x [expr {$yp + 0.25}] [expr {$yp + 2.35}]
    } else {
        strip_via $x [expr {$yp - 2.35}] [expr {$yp - 0.25}]
    }
}
set xring [expr {$n / 2.0 * $pitch + 0.57}]
foreach side {-1 1} {
    set x [expr {$side * $xring}]
    via 1 [expr {$x - 0.13}] [expr {$yp + 0.25}] [expr {$x + 0.13}] [expr {$yp + 2.35}]
}
set source [expr {$xring + 0.25}]
set drain_p [expr {($n / 2.0 - 1) * $pitch + 0.26}]
rect m2 -$source [expr {$yp + 0.15}] $source [expr {$yp + 2.45}]
rect m2 -$drain_p [expr {$yp - 2.45}] $drain_p [expr {$yp - 0.15}]

lassign [open_ends $n $pitch] top_open bottom_open x1 x2
gate_comb $x1 $x2 [expr {$yp + 2.82}] 1 $top_open 0.19
gate_comb $x1 $x2 [expr {$yp - 2.82}] -1 $bottom_open 0.19
gate_bar [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] [expr {$yp + 2.705}]
gate_bar [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] [expr {$yp - 2.965}]
set outer [expr {-($xring + 1.7)}]
set inner [expr {-($xring + 0.9)}]
set xend [expr {$x2 + 0.315}]
rect m2 $outer [expr {$yp + 2.665}] $xend [expr {$yp + 3.55}]
rect m2 $outer [expr {$yp - 3.55}] $xend [expr {$yp - 2.665}]
rect m2 $outer [expr {$yp - 3.55}] $inner [expr {$yp + 3.55}]
rect m2 $left [expr {$yp - 0.5}] $inner [expr {$yp + 0.5}]
set reach_p [expr {int($n / 2.0 * $pitch / 3) * 3}]

# cascode row m3 m2 m3 m2 m3 m2 m3 m2 m3, six fingers a unit
set pitch 0.48
set n 54
place $nfet 0 $yc w 5 l 0.15 nf $n {*}$sidering
for {set s 0} {$s <= $n} {incr s} {
    set x [expr {($s - $n / 2.0) * $pitch}]
    if {$s % 2 == 0} {
        strip_via $x [expr {$yc - 2.35}] [expr {$yc - 1.05}]
    } elseif {($s / 6) % 2 == 0} {
        strip_via $x [expr {$yc - 0.65}] [expr {$yc + 0.65}]
    } else {
        strip_via $x [expr {$yc + 1.05}] [expr {$yc + 2.35}]
    }
}
rect m2 -13.14 [expr {$yc - 2.45}] 13.14 [expr {$yc - 0.95}]
rect m2 -13.14 [expr {$yc - 0.75}] 13.14 [expr {$yc + 0.75}]
rect m2 $left [expr {$yc + 0.95}] 13.14 [expr {$yc + 2.45}]

for {set k 0} {$k < 9} {incr k} {
    foreach end {1 -1} first [list [expr {6 * $k + 1}] [expr {6 * $k}]] {
        set xlo [expr {($first - ($n - 1) / 2.0) * $pitch - 0.145}]
        set xhi [expr {($first + 4 - ($n - 1) / 2.0) * $pitch + 0.145}]
        set xmid [expr {($xlo + $xhi) / 2.0}]
        if {$end > 0} {set ybar [expr {$yc + 2.66}]} else {set ybar [expr {$yc - 2.92}]}
        if {$k % 2 == 1} {
            gate_bar $xlo $xhi $ybar
        } else {
            rect m1 $xlo $ybar $xhi [expr {$ybar + 0.26}]
            set ya [expr {$yc + $end * 2.66}]
            set yb [expr {$yc + $end * 4.25}]
            rect m1 [expr {$xmid - 0.3}] [expr {min($ya, $yb)}] [expr {$xmid + 0.3}] [expr {max($ya, $yb)}]
            set ya [expr {$yc + $end * 3.7}]
            set yb [expr {$yc + $end * 4.15}]
            rect via1 [expr {$xmid - 0.15}] [expr {min($ya, $yb)}] [expr {$xmid + 0.15}] [expr {max($ya, $yb)}]
        }
    }
}

# vcas and gate3 bars above and below the row
foreach end {1 -1} {
    set ya [expr {$yc + $end * 2.62}]
    set yb [expr {$yc + $end * 3.3}]
    if {$end > 0} {set xend 23.0} else {set xend 19.28}
    rect m2 -16.6 [expr {min($ya, $yb)}] $xend [expr {max($ya, $yb)}]
    via 2 -16.45 [expr {min($ya, $yb) + 0.1}] -15.75 [expr {max($ya, $yb) - 0.1}]
    set ya [expr {$yc + $end * 3.55}]
    set yb [expr {$yc + $end * 4.25}]
    rect m2 -12.7 [expr {min($ya, $yb)}] 15.3 [expr {max($ya, $yb)}]
    via 2 14.45 [expr {min($ya, $yb) + 0.1}] 15.15 [expr {max($ya, $yb) - 0.1}]
}
rect m3 -16.6 [expr {$yc - 3.3}] -15.6 [expr {$yc + 3.3}]
rect m3 $left [expr {$yc + 2.62}] -15.6 [expr {$yc + 3.3}]
rect m3 14.3 [expr {$yc - 4.25}] 15.3 $top

# substrate ring of the cascode row, tied down to the ground rail
set xring [expr {$n / 2.0 * $pitch + 0.57}]
via 1 [expr {-$xring - 0.13}] [expr {$yc - 2.35}] [expr {-$xring + 0.13}] [expr {$yc + 0.65}]
rect m2 -13.9 [expr {$yc - 2.39}] -13.36 [expr {$yc + 0.69}]
via 2 -13.85 [expr {$yc - 2.2}] -13.5 [expr {$yc + 0.5}] 0.05 0.05
rect m3 -14.2 8.5 -13.3 [expr {$yc + 0.55}]
via 3 -14.1 8.6 -13.4 9.6

# drain node d: m1 drains, mp drains and cascode sources
foreach x {-10.5 -7.5 -4.5 -1.5 1.5 4.5 7.5 10.5} {
    rect m3 [expr {$x - 0.5}] [expr {$y1 + 0.2}] [expr {$x + 0.5}] [expr {$yc - 1.0}]
    via 2 [expr {$x - 0.4}] [expr {$y1 + 0.3}] [expr {$x + 0.4}] [expr {$y1 + 2.3}]
    if {abs($x) + 0.44 <= $drain_p} {
        via 2 [expr {$x - 0.4}] [expr {$yp - 2.3}] [expr {$x + 0.4}] [expr {$yp - 0.3}]
    }
    via 2 [expr {$x - 0.4}] [expr {$yc - 2.3}] [expr {$x + 0.4}] [expr {$yc - 1.1}]
}

# supply lanes to the vdd rail
for {set x -$reach_p} {$x <= $reach_p} {incr x 3} {
    via 2 [expr {$x - 0.4}] [expr {$yp + 0.3}] [expr {$x + 0.4}] [expr {$yp + 2.3}]
    via 3 [expr {$x - 0.4}] [expr {$yp + 0.3}] [expr {$x + 0.4}] [expr {$yp + 2.3}]
}
foreach x {-12 -9 -6 -3 0 3 6 9 12} {
    via 2 [expr {$x - 0.4}] [expr {$yc - 0.6}] [expr {$x + 0.4}] [expr {$yc + 0.6}]
    via 3 [expr {$x - 0.4}] [expr {$yc - 0.6}] [expr {$x + 0.4}] [expr {$yc + 0.6}]
}

# range switch msw, p on even strips and f on odd strips
set pitch 0.48
set n 10
set xs [expr {4.2 - $left}]
set right [expr {$xs + 4.7}]
place $nfet $xs $y1 w 5 l 0.15 nf $n {*}$ring
for {set s 0} {$s <= $n} {incr s} {
    set x [expr {$xs + ($s - $n / 2.0) * $pitch}]
    if {$s % 2 == 0} {
        strip_via $x [expr {$y1 - 2.35}] [expr {$y1 - 0.25}]
    } else {
        strip_via $x [expr {$y1 + 0.25}] [expr {$y1 + 2.35}]
    }
}
rect m2 [expr {$xs - 2.58}] [expr {$y1 - 2.45}] $right [expr {$y1 - 0.15}]
rect m2 [expr {$xs - 2.1}] [expr {$y1 + 0.15}] $right [expr {$y1 + 2.45}]
set xlo [expr {$xs + (1 - ($n - 1) / 2.0) * $pitch - 0.145}]
set xhi [expr {$xs + (($n - 1) - ($n - 1) / 2.0) * $pitch + 0.145}]
gate_bar $xlo $xhi [expr {$y1 + 2.66}]
set xlo [expr {$xs + (0 - ($n - 1) / 2.0) * $pitch - 0.145}]
set xhi [expr {$xs + (($n - 2) - ($n - 1) / 2.0) * $pitch + 0.145}]
gate_bar $xlo $xhi [expr {$y1 - 2.92}]
rect m2 [expr {$xs - 2.35}] [expr {$y1 + 2.62}] $right [expr {$y1 + 3.5}]
rect m2 [expr {$xs - 2.35}] [expr {$y1 - 3.5}] $right [expr {$y1 - 2.62}]
via 2 [expr {$right - 0.9}] [expr {$y1 + 2.75}] [expr {$right - 0.1}] [expr {$y1 + 3.37}]
via 2 [expr {$right - 0.9}] [expr {$y1 - 3.37}] [expr {$right - 0.1}] [expr {$y1 - 2.75}]

# its substrate ring goes straight down to the ground rail
set x [expr {$xs - $n / 2.0 * $pitch - 0.57}]
rect m1 [expr {$x - 0.17}] [expr {$y1 - 2.39}] [expr {$x + 0.17}] [expr {$y1 + 2.39}]
rect m2 [expr {$x - 0.17}] [expr {$y1 - 2.39}] [expr {$x + 0.17}] [expr {$y1 + 2.39}]
rect via1 [expr {$x - 0.13}] [expr {$y1 - 2.35}] [expr {$x + 0.13}] [expr {$y1 + 2.35}]
rect m3 [expr {$x - 0.17}] [expr {$y1 - 2.39}] [expr {$x + 0.17}] [expr {$y1 + 2.39}]
rect via2 [expr {$x - 0.14}] [expr {$y1 - 2.25}] [expr {$x + 0.14}] [expr {$y1 + 2.25}]
rect via3 [expr {$x - 0.16}] [expr {$y1 - 2.3}] [expr {$x + 0.16}] [expr {$y1 + 2.3}]

# steering gate select and reuse bias beside the cascode row, xtgn with xpd and xmpn with xmpk as two-finger pairs
set xa 16.9
set xb 19.6
set xc 22.4
set xd 25.2
place $pfet $xa $yc w 2 l 0.15 nf 1 {*}$sidering
place $nfet $xb $yc w 1 l 0.15 nf 2 {*}$sidering
place $nfet $xc $yc w 5 l 0.15 nf 2 {*}$sidering
place $pfet $xd $yc w 5 l 0.2 nf 1 {*}$sidering

# xtgp: vcas up to the bar, gate3 into the metal3 line, gate to the hi line
via 1 [expr {$xa - 0.35}] [expr {$yc + 0.5}] [expr {$xa - 0.09}] [expr {$yc + 0.95}] 0.03 0.04
rect m2 [expr {$xa - 0.38}] [expr {$yc + 0.46}] [expr {$xa - 0.06}] [expr {$yc + 2.7}]
via 1 [expr {$xa + 0.09}] [expr {$yc - 0.95}] [expr {$xa + 0.35}] [expr {$yc + 0.25}] 0.03 0.04
rect via2 [expr {$xa + 0.08}] [expr {$yc - 0.3}] [expr {$xa + 0.36}] [expr {$yc + 0.2}]
rect m1 [expr {$xa - 0.145}] [expr {$yc + 1.205}] [expr {$xa + 0.145}] [expr {$yc + 1.8}]
rect m1 [expr {$xa - 0.145}] [expr {$yc + 1.8}] [expr {$xa + 0.62}] [expr {$yc + 2.35}]
via 1 [expr {$xa + 0.32}] [expr {$yc + 1.9}] [expr {$xa + 0.58}] [expr {$yc + 2.2}] 0.04 0.05
rect via2 [expr {$xa + 0.31}] [expr {$yc + 1.91}] [expr {$xa + 0.59}] [expr {$yc + 2.19}]
rect m1 [expr {$xa - 0.145}] [expr {$yc - 1.75}] [expr {$xa + 0.145}] [expr {$yc - 1.205}]
set x [expr {$xa - 0.79}]
rect m1 [expr {$x - 0.17}] [expr {$yc - 1.55}] [expr {$x + 0.17}] [expr {$yc - 0.65}]
rect m2 [expr {$x - 0.17}] [expr {$yc - 1.55}] [expr {$x + 0.17}] [expr {$yc - 0.65}]
rect m3 [expr {$x - 0.17}] [expr {$yc - 1.55}] [expr {$x + 0.17}] [expr {$yc - 0.65}]
rect via1 [expr {$x - 0.13}] [expr {$yc - 1.5}] [expr {$x + 0.13}] [expr {$yc - 0.7}]
rect via2 [expr {$x - 0.14}] [expr {$yc - 1.45}] [expr {$x + 0.14}] [expr {$yc - 0.75}]
rect via3 [expr {$x - 0.16}] [expr {$yc - 1.5}] [expr {$x + 0.16}] [expr {$yc - 0.7}]

# gate3 and hi on metal3
rect m3 14.3 [expr {$yc - 0.33}] [expr {$xb + 0.165}] [expr {$yc + 0.33}]
rect m3 [expr {$xa + 0.27}] [expr {$yc + 1.85}] [expr {$xb + 0.41}] [expr {$yc + 2.25}]
rect m3 [expr {$xb + 0.07}] [expr {$yc + 1.85}] [expr {$xb + 0.41}] $top

# xtgn and xpd share one diffusion: vcas down to the lower bar, gate3 to the metal3 line, ground to the ring
via 1 [expr {$xb - 0.61}] [expr {$yc - 0.35}] [expr {$xb - 0.35}] [expr {$yc + 0.35}] 0.03 0.04
rect m2 [expr {$xb - 0.64}] [expr {$yc - 2.7}] [expr {$xb - 0.32}] [expr {$yc + 0.39}]
via 1 [expr {$xb - 0.13}] [expr {$yc - 0.35}] [expr {$xb + 0.13}] [expr {$yc + 0.35}] 0.03 0.04
rect via2 [expr {$xb - 0.14}] [expr {$yc - 0.3}] [expr {$xb + 0.14}] [expr {$yc + 0.3}]
via 1 [expr {$xb + 0.35}] [expr {$yc - 0.35}] [expr {$xb + 0.61}] [expr {$yc + 0.35}] 0.03 0.04
rect m1 [expr {$xb + 0.095}] [expr {$yc + 0.66}] [expr {$xb + 0.385}] [expr {$yc + 1.8}]
rect m1 [expr {$xb + 0.07}] [expr {$yc + 1.8}] [expr {$xb + 0.41}] [expr {$yc + 2.3}]
rect m2 [expr {$xb + 0.07}] [expr {$yc + 1.81}] [expr {$xb + 0.41}] [expr {$yc + 2.29}]
rect via1 [expr {$xb + 0.11}] [expr {$yc + 1.88}] [expr {$xb + 0.37}] [expr {$yc + 2.22}]
rect via2 [expr {$xb + 0.1}] [expr {$yc + 1.91}] [expr {$xb + 0.38}] [expr {$yc + 2.19}]
rect m1 [expr {$xb - 0.385}] [expr {$yc - 2.25}] [expr {$xb - 0.095}] [expr {$yc - 0.66}]
rect m1 [expr {$xb - 0.385}] [expr {$yc - 2.25}] [expr {$xb + 0.34}] [expr {$yc - 1.65}]
rect via1 [expr {$xb + 0.0}] [expr {$yc - 2.15}] [expr {$xb + 0.3}] [expr {$yc - 1.75}]
rect m2 [expr {$xb - 0.04}] [expr {$yc - 2.2}] $right [expr {$yc - 1.6}]
via 2 [expr {$right - 0.9}] [expr {$yc - 2.15}] [expr {$right - 0.1}] [expr {$yc - 1.65}]
rect m3 [expr {$right - 1.0}] [expr {$y1 - 3.5}] $right [expr {$yc - 1.6}]

# ground plate across the two nmos rings, down to the rail
set x1 [expr {$xb + 1.05}]
set x2 [expr {$xc - 1.05}]
foreach x [list $x1 $x2 [expr {$xc - 0.48}]] {
    via 1 [expr {$x - 0.13}] [expr {$yc - 1.3}] [expr {$x + 0.13}] [expr {$yc + 1.3}] 0.03 0.04
}
rect m2 [expr {$xb + 0.32}] [expr {$yc - 1.34}] [expr {$xc - 0.32}] [expr {$yc + 1.34}]
rect via2 [expr {$xb + 1.15}] [expr {$yc - 1.2}] [expr {$xc - 1.15}] [expr {$yc + 1.2}]
rect m3 [expr {$xb + 1.1}] 8.5 [expr {$xc - 1.1}] [expr {$yc + 1.25}]
via 3 [expr {$xb + 1.15}] 8.6 [expr {$xc - 1.15}] 9.6

# xmpk gate to vcas, xmpn gate to nb, pgate along to xmpd
rect m1 [expr {$xc + 0.04}] [expr {$yc + 2.66}] [expr {$xc + 0.44}] [expr {$yc + 2.92}]
rect via1 [expr {$xc + 0.11}] [expr {$yc + 2.66}] [expr {$xc + 0.37}] [expr {$yc + 2.92}]
rect m1 [expr {$xc - 0.41}] [expr {$yc - 4.2}] [expr {$xc - 0.07}] [expr {$yc - 2.66}]
rect via1 [expr {$xc - 0.37}] [expr {$yc - 4.1}] [expr {$xc - 0.11}] [expr {$yc - 3.7}]
rect m2 [expr {$xc - 0.45}] [expr {$yc - 4.2}] $right [expr {$yc - 3.6}]
via 1 [expr {$xc + 0.35}] [expr {$yc - 0.9}] [expr {$xc + 0.61}] [expr {$yc + 0.9}] 0.03 0.04
via 1 [expr {$xd - 0.375}] [expr {$yc - 0.9}] [expr {$xd - 0.115}] [expr {$yc + 0.9}] 0.03 0.04
rect m2 [expr {$xc + 0.32}] [expr {$yc - 1.0}] $right [expr {$yc + 1.0}]

# xmpd: diode from the drain strip to the top gate pad, source and ring to the rail
rect m1 [expr {$xd - 0.36}] [expr {$yc + 2.4}] [expr {$xd - 0.13}] [expr {$yc + 2.935}]
rect m1 [expr {$xd - 0.36}] [expr {$yc + 2.705}] [expr {$xd + 0.145}] [expr {$yc + 2.935}]
rect m1 [expr {$xd - 0.145}] [expr {$yc - 3.25}] [expr {$xd + 0.145}] [expr {$yc - 2.705}]
via 1 [expr {$xd + 0.115}] [expr {$yc + 1.4}] [expr {$xd + 0.375}] [expr {$yc + 2.35}] 0.03 0.04
via 1 [expr {$xd + 0.685}] [expr {$yc + 1.4}] [expr {$xd + 0.945}] [expr {$yc + 2.35}] 0.03 0.04
rect m2 [expr {$xd + 0.085}] [expr {$yc + 1.36}] [expr {$xd + 0.975}] [expr {$yc + 2.39}]
via 2 [expr {$xd + 0.3}] [expr {$yc + 1.5}] [expr {$xd + 0.8}] [expr {$yc + 2.25}] 0.04 0.05
via 3 [expr {$xd + 0.3}] [expr {$yc + 1.5}] [expr {$xd + 0.8}] [expr {$yc + 2.25}]

# rails
rect m4 $left 0 $right 10.0
rect m4 $left [expr {$yp + 0.2}] 15.8 $top
rect m4 15.4 [expr {$yc - 1.6}] 27.0 [expr {$yc + 4.25}]

# ports in subcircuit order
set index 0
foreach {name layer x1 y1 x2 y2} [list \
    G m2 $left [expr {$y1 - 0.5}] -$frame [expr {$y1 + 0.5}] \
    D m3 -8.0 [expr {$y1 + 0.2}] -7.0 [expr {$y1 + 1.2}] \
    OUT m2 $left [expr {$yc + 0.95}] [expr {$left + 1.0}] [expr {$yc + 2.45}] \
    P m2 [expr {$right - 1.0}] [expr {$y1 - 2.45}] $right [expr {$y1 - 0.15}] \
    F m2 [expr {$right - 1.0}] [expr {$y1 + 0.15}] $right [expr {$y1 + 2.45}] \
    GATE3 m3 14.3 [expr {$top - 1.0}] 15.3 $top \
    PGATE m2 [expr {$right - 1.0}] [expr {$yc - 1.0}] $right [expr {$yc + 1.0}] \
    PGRF m2 $left [expr {$yp - 0.5}] [expr {$left + 1.0}] [expr {$yp + 0.5}] \
    NB m2 [expr {$right - 1.0}] [expr {$yc - 4.2}] $right [expr {$yc - 3.6}] \
    HI m3 [expr {$xb + 0.07}] [expr {$top - 1.0}] [expr {$xb + 0.41}] $top \
    HI_B m3 [expr {$right - 1.0}] [expr {$y1 + 3.5}] $right [expr {$y1 + 5.5}] \
    VCAS m3 $left [expr {$yc + 2.62}] [expr {$left + 1.0}] [expr {$yc + 3.3}] \
    VDD m4 $left [expr {$yp + 0.2}] 15.8 $top \
    VSS m4 $left 0 $right 10.0 \
] {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make [incr index]
}

# write out
select top cell
cd $root/build/mag
writeall force
cd $root
gds write $root/build/gds/lna_core.gds
quit -noprompt
