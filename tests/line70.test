package require tcltest
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The line model alone between 70 ohm terminations: |S21| at 3 GHz and the delay
# from the phase at 1 GHz, from an AC run of netlist/line70.spice.
proc lineRun {} {
    set folder [::tcltest::makeDirectory line70_run]
    set deck [file join $folder line.sp]
    set handle [open $deck w]
    puts $handle "line70 alone between 70 ohm terminations"
    puts $handle ".include [file join $::root netlist line70.spice]"
    puts $handle "vsource source 0 dc 0 ac 1\nrsource source a 70\nxline a b 0 line70\nrload b 0 70"
    puts $handle ".control\nset num_threads=1\nac lin 3 1e9 3e9"
    puts $handle "let gain = db(2 * v(b))\nlet phase = cph(v(b))\nlet loss = gain\[2\]\nlet start = phase\[0\]"
    puts $handle "echo \"loss3 \$&loss\"\necho \"phase1 \$&start\"\n.endc\n.end"
    close $handle
    set output [exec ngspice -b $deck 2>@1]
    file delete -force $folder
    if {![regexp {loss3 (\S+)} $output -> loss] || ![regexp {phase1 (\S+)} $output -> phase]} {
        error "no result from ngspice: $output"
    }
    list $loss [expr {-$phase / (2 * acos(-1) * 1e9)}]
}

test line70-loss {0.2 dB of loss at 3 GHz as a matched line} -body {
    lassign [lineRun] loss delay
    expr {abs($loss + 0.2) < 0.02}
} -result 1

test line70-delay {the delay is the model's tau of 44 ps} -body {
    lassign [lineRun] loss delay
    expr {abs($delay - 44e-12) < 1e-12}
} -result 1
