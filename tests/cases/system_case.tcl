# writes a synthetic system.txt: three tone windows, two range switches and a
# gate that settles exponentially after each switch; third is the output's third
# harmonic as a share of its fundamental

proc writeSystemCase {path amplitudes tauLow tauHigh {windowCount 3} {third 0.0}} {
    set pi [expr {acos(-1)}]
    set frequency 2e9
    set starts {1.0e-6 2.1e-6 3.2e-6}
    set switchLow 1.1e-6
    set switchHigh 2.2e-6
    set handle [open $path w]
    set time 0.0
    while {$time <= 3.27e-6} {
        set envelope 0.0
        set amplitude 0.0
        set fine 0
        foreach start [lrange $starts 0 [expr {$windowCount - 1}]] value [lrange $amplitudes 0 [expr {$windowCount - 1}]] {
            if {$time >= $start - 1e-9 && $time <= $start + 61e-9} {
                set fine 1
            }
            if {$time >= $start && $time <= $start + 60e-9} {
                set envelope 1.0
                set amplitude $value
            }
        }
        set emf [expr {1e-3 * $envelope * sin(2 * $pi * $frequency * $time)}]
        set out [expr {$amplitude * (sin(2 * $pi * $frequency * $time + 2.1) + $third * sin(6 * $pi * $frequency * $time + 0.4))}]
        set gain [expr {$time < 0.1e-6 ? 1.8 * $time / 0.1e-6 : (($time >= $switchLow && $time < $switchHigh) ? 0.0 : 1.8)}]
        set gate 0.6
        if {$time >= $switchLow && $time < $switchHigh} {
            set gate [expr {0.6 + 10e-3 * exp(-($time - $switchLow) / $tauLow)}]
        } elseif {$time >= $switchHigh} {
            set gate [expr {0.6 - 10e-3 * exp(-($time - $switchHigh) / $tauHigh)}]
        }
        puts $handle [format "%.12e %.9e %.12e %.9e %.12e %.9e %.12e %.9e %.12e %.9e" \
            $time $envelope $time $emf $time $out $time $gain $time $gate]
        set time [expr {$time + ($fine ? 10e-12 : 1e-9)}]
    }
    close $handle
}
