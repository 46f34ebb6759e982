# ngspice driver tests

package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require drs

namespace eval ::drs::ngspice::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rundir [file join $root build test-ngspice]
    file delete -force $rundir
    puts "ngspice.test: running the driver test decks in $rundir"

    proc runDeck {name netlist control args} {
        variable rundir
        set text [drs::ngspice::deck "driver test $name" $netlist $control]
        drs::ngspice::run $text -dir $rundir -name $name {*}$args
    }

    # Run a deck that must fail and tell whether the deck and log that the
    # error names are still there
    proc failedRun {name netlist control args} {
        if {![catch {runDeck $name $netlist $control {*}$args} message]} {
            error "the $name deck ran without an error"
        }
        if {![regexp {\(deck (.+), log (.+)\)$} $message -> deck log]} {
            error "the error names no deck and log: $message"
        }
        list [file isfile $deck] [file isfile $log]
    }

    # List what is left in a folder
    proc contents {folder} {
        set names [glob -nocomplain -tails -directory $folder * .*]
        lsort [lsearch -all -inline -not -regexp $names {^\.\.?$}]
    }

    # Read values back
    test ngspice-values {every name = value line comes back, with its value} -body {
        set values [runDeck values "V1 a 0 1\nR1 a 0 2k" "op\nlet ia = -i(v1)\nprint ia\necho \"va = 1.5\"\nquit"]
        list [format %.6g [dict get $values ia]] [dict get $values va]
    } -result {0.0005 1.5}

    test ngspice-deck-title {a deck starts with its title line and runs on one thread} -body {
        set text [drs::ngspice::deck "title here" "R1 a 0 1k" "op"]
        list [lindex [split $text \n] 0] [regexp {\nset num_threads=1\n} $text]
    } -result {{* title here} 1}

    test ngspice-own-folder {two runs of one name get folders of their own} -body {
        variable rundir
        set first [drs::ngspice::rundir $rundir same]
        set second [drs::ngspice::rundir $rundir same]
        expr {$first ne $second && [file isdirectory $first] && [file isdirectory $second]}
    } -cleanup {
        file delete -force $first $second
    } -result 1

    # Clean up after a good run
    test ngspice-clean-after-run {a good run deletes its folder and the base folders that it made} -setup {
        variable rundir
        set base [file join $rundir made inner]
        file delete -force [file join $rundir made]
    } -body {
        set text [drs::ngspice::deck "driver test clean" "R1 a 0 1k" "echo \"done = 1\"\nquit"]
        set values [drs::ngspice::run $text -dir $base -name clean]
        list $values [file exists [file join $rundir made]] $drs::ngspice::folder
    } -result {{done 1} 0 {}}

    test ngspice-clean-base-kept {a good run leaves a base folder that it did not make, and empty} -setup {
        variable rundir
        set base [file join $rundir shared]
        file delete -force $base
        file mkdir $base
    } -body {
        set text [drs::ngspice::deck "driver test shared" "R1 a 0 1k" "echo \"done = 1\"\nquit"]
        drs::ngspice::run $text -dir $base -name shared
        list [file isdirectory $base] [contents $base]
    } -cleanup {
        file delete -force $base
    } -result {1 {}}

    test ngspice-keep {with -keep 1 the run folder stays, named in drs::ngspice::folder} -setup {
        variable rundir
        set base [file join $rundir kept]
        file delete -force $base
    } -body {
        set text [drs::ngspice::deck "driver test keep" "R1 a 0 1k" "echo \"done = 1\"\nquit"]
        drs::ngspice::run $text -dir $base -name keep -keep 1
        set folder $drs::ngspice::folder
        list [expr {[file dirname $folder] eq $base}] [contents $folder]
    } -cleanup {
        file delete -force $base
    } -result {1 {.spiceinit keep.cir keep.log}}

    test ngspice-option-unknown {an unknown option is an error and nothing is written} -setup {
        variable rundir
        set base [file join $rundir unknown]
        file delete -force $base
    } -body {
        set text [drs::ngspice::deck "driver test unknown" "R1 a 0 1k" "echo \"done = 1\"\nquit"]
        list [catch {drs::ngspice::run $text -dir $base -name unknown -kep 1} message] \
            $message [file exists $base]
    } -result {1 {ngspice: unknown option -kep (use -dir, -name, -timeout, -keep)} 0}

    test ngspice-keep-bad {a -keep that is not 0 or 1 is an error} -body {
        runDeck keepbad "R1 a 0 1k" "echo \"done = 1\"\nquit" -keep sometimes
    } -returnCodes error -result {ngspice: -keep sometimes is not 0 or 1}

    # Stop on every kind of failure
    test ngspice-measure-failed {a failed measure is an error that names it} -body {
        runDeck measure "V1 a 0 pwl(0 0 1u 1)\nR1 a 0 1k" \
            "tran 10n 1u\nmeas tran reached when v(a)=2\nmeas tran half find v(a) at=0.5u\nquit"
    } -returnCodes error -match glob -result {ngspice: measure failed: reached (deck *measure.cir, log *measure.log)}

    test ngspice-deck-rejected {a line that ngspice ignores is an error} -body {
        runDeck rejected "V1 a 0 1\nR1 a 0" "op\nquit"
    } -returnCodes error -match glob -result {ngspice: Warning: 'r1 a 0' is not a valid resistor instance line, ignored! (deck *rejected.cir, log *rejected.log)}

    test ngspice-model-missing {an unknown model is an error} -body {
        runDeck model "V1 a 0 1\nM1 a a 0 0 nomodel w=1u l=1u" "op\nquit"
    } -returnCodes error -match glob -result {ngspice: * (deck *model.cir, log *model.log)}

    test ngspice-not-number {a value that is not a number is an error} -body {
        runDeck garbled "R1 a 0 1k" "echo \"gain = high\"\nquit"
    } -returnCodes error -match glob -result {ngspice: gain = high is not a number (deck *garbled.cir, log *garbled.log)}

    test ngspice-time-out {a run past its time-out is an error} -body {
        runDeck slow "V1 a 0 sin(0 1 1meg)\nR1 a 0 1k" "tran 1p 10m\nquit" -timeout 1
    } -returnCodes error -match glob -result {ngspice: time-out after 1 s (deck *slow.cir, log *slow.log)}

    test ngspice-missing {a missing ngspice is an error and leaves no folder behind} -setup {
        variable rundir
        set saved $drs::ngspice::program
        set drs::ngspice::program ngspice-not-here
        set base [file join $rundir absent inner]
        file delete -force [file join $rundir absent]
    } -body {
        set text [drs::ngspice::deck "driver test missing" "R1 a 0 1k" "op\nquit"]
        list [catch {drs::ngspice::run $text -dir $base -name missing} message] $message \
            [file exists [file join $rundir absent]]
    } -cleanup {
        set drs::ngspice::program $saved
    } -result {1 {ngspice: 'ngspice-not-here' is not on PATH (deck missing not run)} 0}

    test ngspice-exit-status {an exit status other than 0 is an error} -body {
        runDeck status "R1 a 0 1k" "echo \"done = 1\"\nquit 3"
    } -returnCodes error -match glob -result {ngspice: exit status 3 (deck *status.cir, log *status.log)}

    test ngspice-nothing-printed {a deck that prints no value is an error} -body {
        runDeck silent "V1 a 0 1\nR1 a 0 1k" "op\nquit"
    } -returnCodes error -match glob -result {ngspice: the deck printed no name = value line (deck *silent.cir, log *silent.log)}

    test ngspice-printed-twice {a name printed twice is an error, never the last value} -body {
        runDeck twice "R1 a 0 1k" "echo \"va = 1\"\necho \"vb = 2\"\necho \"VA = 3\"\nquit"
    } -returnCodes error -match glob -result {ngspice: printed more than once: va (deck *twice.cir, log *twice.log)}

    # Keep the deck and log of a failed run
    test ngspice-failed-status-kept {an exit status leaves its deck and log} -body {
        failedRun status-kept "R1 a 0 1k" "echo \"done = 1\"\nquit 3"
    } -result {1 1}

    test ngspice-failed-rejected-kept {a rejected deck leaves its deck and log} -body {
        failedRun rejected-kept "V1 a 0 1\nR1 a 0" "op\nquit"
    } -result {1 1}

    test ngspice-failed-measure-kept {a failed measure leaves its deck and log} -body {
        failedRun measure-kept "V1 a 0 pwl(0 0 1u 1)\nR1 a 0 1k" "tran 10n 1u\nmeas tran reached when v(a)=2\nquit"
    } -result {1 1}

    test ngspice-failed-time-out-kept {a time-out leaves its deck and log} -body {
        failedRun slow-kept "V1 a 0 sin(0 1 1meg)\nR1 a 0 1k" "tran 1p 10m\nquit" -timeout 1
    } -result {1 1}

    test ngspice-failed-number-kept {a value that is not a number leaves its deck and log} -body {
        failedRun garbled-kept "R1 a 0 1k" "echo \"gain = high\"\nquit"
    } -result {1 1}

    test ngspice-failed-silent-kept {a deck that prints nothing leaves its deck and log} -body {
        failedRun silent-kept "V1 a 0 1\nR1 a 0 1k" "op\nquit"
    } -result {1 1}

    test ngspice-failed-twice-kept {a name printed twice leaves its deck and log} -body {
        failedRun twice-kept "R1 a 0 1k" "echo \"va = 1\"\necho \"va = 2\"\nquit"
    } -result {1 1}

    test ngspice-log-missing {a log that is not there is an error} -body {
        drs::ngspice::parse [file join $rundir no-such.log]
    } -returnCodes error -match glob -result {ngspice: no log at *no-such.log}

    test ngspice-library-missing {a kit that is not under PDK_ROOT is an error} -setup {
        set saved [array get ::env PDK_ROOT]
        set ::env(PDK_ROOT) /nokit
    } -body {
        drs::ngspice::library
    } -cleanup {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    } -returnCodes error -result {ngspice: no model library at /nokit/sky130A/libs.tech/combined/sky130.lib.spice (set PDK_ROOT)}

}
