# runs every tests/*.test under tcltest and totals the results
# a test named in tests/misses is a listed miss: it is reported, not counted as a failure

package require tcltest

set testDir [file dirname [file normalize [info script]]]
set misses {}
set missFile [file join $testDir misses]
if {[file exists $missFile]} {
    set handle [open $missFile]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend misses [lindex $line 0]
    }
    close $handle
}

set failed {}
set passed 0
set skipped 0

# collect each failure by name through tcltest's own hook
proc ::tcltest::ReportFailure {name} {}
rename ::tcltest::test ::tcltest::RealTest
proc ::tcltest::test {name args} {
    set before $::tcltest::numTests(Failed)
    uplevel 1 [list ::tcltest::RealTest $name {*}$args]
    if {$::tcltest::numTests(Failed) > $before} {
        lappend ::failed $name
    }
}

# a sourced file may call cleanupTests, which would reset the totals
proc ::tcltest::cleanupTests {args} {}

::tcltest::configure -verbose {e}
foreach file [lsort [glob -directory $testDir *.test]] {
    puts "== [file tail $file]"
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "error in [file tail $file]: $message"
        lappend failed [file tail $file]
    }
}

set total $::tcltest::numTests(Total)
set passed $::tcltest::numTests(Passed)
set skipped $::tcltest::numTests(Skipped)

set listed {}
set unlisted {}
foreach name $failed {
    if {$name in $misses} { lappend listed $name } else { lappend unlisted $name }
}
foreach name $misses {
    if {$name ni $failed} { puts "listed miss $name now passes: take it off tests/misses" }
}
foreach name $listed { puts "listed miss: $name" }
foreach name $unlisted { puts "FAILED: $name" }
puts "[llength $listed] listed misses"
puts "$passed passed, [llength $unlisted] failed, $skipped skipped"
exit [expr {[llength $unlisted] > 0 || $total == 0}]
