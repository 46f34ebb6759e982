# Test runner

set directory [file dirname [file normalize [info script]]]
if {[llength $argv] > 1} {
    puts "usage: tclsh tests/run.tcl ?PATTERN?"
    exit 1
}
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*"}]

# Keep tcltest away from the command line
set argv {}
set argc 0
package require tcltest 2.5
set tcltest::testSingleFile false
fconfigure stdout -buffering line

# Read the listed misses
set misses {}
set missesPath [file join $directory misses]
if {[file exists $missesPath]} {
    set channel [open $missesPath r]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
            puts "misses: \"$line\" has no reason"
            exit 1
        }
        dict set misses $name $reason
    }
    close $channel
}

array set count {passed 0 failed 0 skipped 0 missed 0}
set seen {}

# Wrap tcltest::test to print each result
rename tcltest::test tcltest::BaseTest
proc tcltest::test {name args} {
    global pattern misses count seen
    if {![string match $pattern $name]} {
        return
    }
    lappend seen $name
    array set before [array get tcltest::numTests]
    uplevel 1 [list tcltest::BaseTest $name {*}$args]
    set passed [expr {$tcltest::numTests(Passed) > $before(Passed)}]
    if {$tcltest::numTests(Skipped) > $before(Skipped)} {
        set result SKIP
        incr count(skipped)
    } elseif {[dict exists $misses $name]} {
        set result [expr {$passed ? "MISS, now passes" : "MISS"}]
        incr count([expr {$passed ? "failed" : "missed"}])
    } else {
        set result [expr {$passed ? "PASS" : "FAIL"}]
        incr count([expr {$passed ? "passed" : "failed"}])
    }
    puts "$name $result"
}

# Run every test file
foreach file [lsort [glob -nocomplain -directory $directory *.test]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        puts "[file tail $file] FAIL: $message"
        incr count(failed)
    }
}

# Fail on misses that no test ran
if {$pattern eq "*"} {
    foreach name [dict keys $misses] {
        if {$name ni $seen} {
            puts "$name MISS, no such test"
            incr count(failed)
        }
    }
}

# Print the totals
set summary "$count(passed) passed, $count(failed) failed"
if {$count(skipped) > 0} {
    append summary ", $count(skipped) skipped"
}
puts $summary
exit [expr {$count(failed) > 0 || [llength $seen] == 0}]
