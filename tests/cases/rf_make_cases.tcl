# Writes the hand-made S-parameter cases in ngspice's wrdata layout. Run it in
# this folder. Each row is {f_ghz |S11| deg |S21| deg |S12| deg |S22| deg}.
# With S22 = 0, mu = (1 - |S11|) / |S12 S21| whatever the angles. S22 is
# nonzero only inside the 0.5 to 3 GHz band, where mu stays well above its least.

proc polar {magnitude degrees} {
    set radians [expr {$degrees * acos(-1) / 180.0}]
    set re [expr {$magnitude * cos($radians)}]
    set im [expr {$magnitude * sin($radians)}]
    if {abs($re) < 1e-12} {set re 0.0}
    if {abs($im) < 1e-12} {set im 0.0}
    list $re $im
}

proc write_case {path rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach row $rows {
        set frequency [expr {[lindex $row 0] * 1e9}]
        set line ""
        foreach {magnitude degrees} [lrange $row 1 end] {
            lassign [polar $magnitude $degrees] re im
            append line [format " %.8e %.8e %.8e" $frequency $re $im]
        }
        puts $channel "$line "
    }
    close $channel
}

# worst S11 at 0.5 GHz and least mu at 0.1 GHz; 0.45 and 3.05 GHz lie
# outside the S11 band and hold larger S11
write_case rf_worst_first/sparam_hi.txt {
    {0.1  0.4  30   2.0  -10  0.25 80  0 0}
    {0.45 0.9  60   2.0  -20  0.01 80  0 0}
    {0.5  0.5  -45  2.0  -25  0.1  70  0.3 30}
    {1.0  0.25 120  3.0  -50  0.1  60  0.1 0}
    {2.0  0.2  170  4.0  -100 0.05 40  0.1 90}
    {3.0  0.3  -150 3.0  -150 0.05 20  0.2 0}
    {3.05 0.95 -140 2.0  -155 0.01 20  0 0}
    {10.0 0.6  90   0.5  150  0.2  -30 0 0}
}
write_case rf_worst_first/sparam_lo.txt {
    {0.1  0.3  10   1.0  -5   0.5  60  0 0}
    {0.45 0.9  40   1.0  -10  0.02 60  0 0}
    {0.5  0.4  -60  1.0  -15  0.2  55  0.25 0}
    {1.0  0.2  100  1.0  -30  0.2  50  0.1 0}
    {2.0  0.1  160  1.25 -70  0.2  30  0.1 0}
    {3.0  0.3  -170 1.0  -110 0.2  10  0.2 0}
    {3.05 0.95 -160 1.0  -115 0.01 10  0 0}
    {10.0 0.5  80   0.5  120  0.5  -40 0 0}
}

# worst S11 at 3 GHz and least mu at 10 GHz
write_case rf_worst_last/sparam_hi.txt {
    {0.1  0.6  20   0.5  -10  0.2  80  0 0}
    {0.45 0.95 50   2.0  -20  0.01 80  0 0}
    {0.5  0.3  -40  3.0  -25  0.05 70  0.2 0}
    {1.0  0.2  110  3.0  -50  0.1  60  0.1 0}
    {2.0  0.25 160  4.0  -100 0.05 40  0.1 -90}
    {3.0  0.5  -160 2.0  -150 0.1  20  0.3 45}
    {3.05 0.9  -150 2.0  -155 0.01 20  0 0}
    {10.0 0.4  100  2.0  150  0.25 -30 0 0}
}
write_case rf_worst_last/sparam_lo.txt {
    {0.1  0.5  15   0.5  -5   0.5  60  0 0}
    {0.45 0.95 45   1.0  -10  0.01 60  0 0}
    {0.5  0.3  -55  1.0  -15  0.2  55  0.2 0}
    {1.0  0.2  95   1.0  -30  0.2  50  0.1 0}
    {2.0  0.1  150  1.25 -70  0.2  30  0.1 0}
    {3.0  0.4  -175 1.0  -110 0.2  10  0.25 0}
    {3.05 0.9  -165 1.0  -115 0.02 10  0 0}
    {10.0 0.3  85   1.0  120  0.5  -40 0 0}
}

# reflection at both ports, S12 = S21 = 0.5
write_case rf_reflect/sparam_hi.txt {
    {0.5 0.5 90 0.5 0 0.5 0 0.5 90}
    {2.0 0.5 90 0.5 0 0.5 0 0.5 90}
    {3.0 0.5 90 0.5 0 0.5 0 0.5 90}
}
write_case rf_reflect/sparam_lo.txt {
    {0.5 0.5 0 0.5 0 0.5 0 0.5 0}
    {2.0 0.5 0 0.5 0 0.5 0 0.5 0}
    {3.0 0.5 0 0.5 0 0.5 0 0.5 0}
}

# S12 of 0.2 (hi) and 0.3 (lo) at one band edge, falling across the band,
# and 0.5 just outside it at 0.45 and 3.05 GHz; S22 is 0.1 inside the band
write_case rf_s12_first/sparam_hi.txt {
    {0.45 0.1 0 2.0 0 0.5  0 0 0}
    {0.5  0.1 0 2.0 0 0.2  0 0.1 0}
    {1.0  0.1 0 2.0 0 0.1  0 0.1 0}
    {2.0  0.1 0 2.0 0 0.05 0 0.1 0}
    {3.0  0.1 0 2.0 0 0.02 0 0.1 0}
    {3.05 0.1 0 2.0 0 0.5  0 0 0}
}
write_case rf_s12_first/sparam_lo.txt {
    {0.45 0.1 0 1.0 0 0.5  0 0 0}
    {0.5  0.1 0 1.0 0 0.3  0 0.1 0}
    {1.0  0.1 0 1.0 0 0.2  0 0.1 0}
    {2.0  0.1 0 1.0 0 0.1  0 0.1 0}
    {3.0  0.1 0 1.0 0 0.05 0 0.1 0}
    {3.05 0.1 0 1.0 0 0.5  0 0 0}
}
write_case rf_s12_last/sparam_hi.txt {
    {0.45 0.1 0 2.0 0 0.5  0 0 0}
    {0.5  0.1 0 2.0 0 0.02 0 0.1 0}
    {1.0  0.1 0 2.0 0 0.05 0 0.1 0}
    {2.0  0.1 0 2.0 0 0.1  0 0.1 0}
    {3.0  0.1 0 2.0 0 0.2  0 0.1 0}
    {3.05 0.1 0 2.0 0 0.5  0 0 0}
}
write_case rf_s12_last/sparam_lo.txt {
    {0.45 0.1 0 1.0 0 0.5  0 0 0}
    {0.5  0.1 0 1.0 0 0.05 0 0.1 0}
    {1.0  0.1 0 1.0 0 0.1  0 0.1 0}
    {2.0  0.1 0 1.0 0 0.2  0 0.1 0}
    {3.0  0.1 0 1.0 0 0.3  0 0.1 0}
    {3.05 0.1 0 1.0 0 0.5  0 0 0}
}
