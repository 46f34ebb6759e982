# ngspice driver tests

package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require drs

namespace eval ::drs::ngspice::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rundir [file join $root build test-ngspice]

    proc runDeck {name netlist control args} {
        variable rundir
        set text [drs::ngspice::deck "driver test $name" $netlist $control]
        drs::ngspice::run $text -dir $rundir -name $name {*}$args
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
    } -result 1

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

    test ngspice-missing {a missing ngspice is an error, never an empty result} -setup {
        set saved $drs::ngspice::program
        set drs::ngspice::program ngspice-not-here
    } -body {
        runDeck missing "R1 a 0 1k" "op\nquit"
    } -cleanup {
        set drs::ngspice::program $saved
    } -returnCodes error -match glob -result {ngspice: 'ngspice-not-here' is not on PATH (deck *missing.cir)}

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
