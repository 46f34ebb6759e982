# Command line tests

package require tcltest 2.5

namespace eval ::cli::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file join $root tool drs.tcl]

    # Run the command line and keep its exit code and lines
    proc command {args} {
        variable script
        set code 0
        if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                return -options $options $output
            }
        }
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
            "child process exited abnormally"]
        list $code $lines
    }

    # Take the command names from the list that help prints
    proc commandNames {} {
        lassign [command help] code lines
        if {$code != 0} {
            error "help exited with $code: [join $lines { }]"
        }
        set names {}
        foreach line $lines {
            if {[regexp {^  (\w+)\s} $line -> name]} {
                lappend names $name
            }
        }
        if {![llength $names]} {
            error "help lists no commands"
        }
        return $names
    }

    # Ask for help
    test cli-help {help lists every command with its usage} -body {
        lassign [command help] code lines
        list $code [lindex $lines 0] [commandNames]
    } -result {0 {usage: tclsh tool/drs.tcl COMMAND ?options?} {help tables size check lookup}}

    test cli-help-option {--help prints the help and exits 0} -body {
        list [command --help] [command help]
    } -match glob -result {{0 {{usage: tclsh tool/drs.tcl COMMAND ?options?} *}} {0 {{usage: tclsh tool/drs.tcl COMMAND ?options?} *}}}

    test cli-help-short {-h prints the same help as help} -body {
        expr {[command -h] eq [command help]}
    } -result 1

    test cli-command-help {every command answers --help with its usage and exit 0} -body {
        set answers {}
        foreach name [commandNames] {
            lassign [command $name --help] code lines
            lappend answers $name $code [string match "usage: tclsh tool/drs.tcl $name*" [lindex $lines 0]]
        }
        set answers
    } -result {help 0 1 tables 0 1 size 0 1 check 0 1 lookup 0 1}

    test cli-command-help-options {--help after other options still prints the usage} -body {
        lassign [command tables --corner tt --help] code lines
        list $code [lindex $lines 0]
    } -result {0 {usage: tclsh tool/drs.tcl tables --corner tt|ss|ff|all --out DIR ?--short?}}

    # Stop on a bad command line
    test cli-no-command {no command exits 2 with one line} -body {
        command
    } -match glob -result {2 {{drs: error: no command *}}}

    test cli-unknown-command {an unknown command exits 2 with one line} -body {
        command tablez
    } -result {2 {{drs: error: unknown command "tablez" (use help, tables, size, check, lookup)}}}

    test cli-unknown-option {an unknown option of a command exits 2 with one line} -body {
        command tables --corner tt --bogus
    } -result {2 {{drs: error: unknown option --bogus}}}

    test cli-unknown-option-first {an unknown option in place of the command exits 2 with one line} -body {
        command --bogus
    } -result {2 {{drs: error: unknown option --bogus (try: tclsh tool/drs.tcl --help)}}}

    test cli-help-argument {help takes no argument} -body {
        command help tables
    } -result {2 {{drs: error: unexpected argument "tables"}}}
}
