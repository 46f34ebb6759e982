# davreadoutsizer command line

set auto_path [linsert $auto_path 0 [file dirname [file normalize [info script]]]]
package require drs
package require cmdline
fconfigure stdout -buffering line

namespace eval drs::cli {
    variable commands {
        help {{} "list the commands"}
        tables {{--corner tt|ss|ff|all --out DIR ?--short?}
            "write the gm/ID tables of one corner or of all three"}
        size {{?--targets FILE? ?--tables DIR? (--out FILE | --compare FILE)}
            "size the devices from the targets and the tables, and write or compare the sizes file"}
        check {{--corner tt|ss|ff|all ?--targets FILE? ?--sizes FILE? ?--tables DIR? ?--out DIR?}
            "run the tool's own decks on the slice schematic and print predicted against simulated figures"}
        lookup {{--table FILE --column NAME --w W --l L --vds V --vsb V (--gmid G | --vgs V)}
            "print one column of a table at a gm/ID or a VGS"}
    }
}

# Read --name value options into a dict
proc drs::cli::options {arguments spec required} {
    set values [dict create]
    while {[llength $arguments]} {
        set word [lindex $arguments 0]
        if {![string match -* $word]} {
            error "unexpected argument \"$word\""
        }
        set status [cmdline::getopt arguments $spec option value]
        if {$status < 0} {
            if {[string match "Illegal option*" $value]} {
                error "unknown option $word"
            }
            error "option --$option needs a value"
        }
        if {$status == 0} {
            break
        }
        dict set values $option $value
    }
    if {[llength $arguments]} {
        error "unexpected argument \"[lindex $arguments 0]\""
    }
    foreach name $required {
        if {![dict exists $values $name]} {
            error "missing --$name"
        }
    }
    return $values
}

proc drs::cli::help {arguments} {
    variable commands
    options $arguments {} {}
    puts "usage: tclsh tool/drs.tcl COMMAND ?options?"
    puts "       tclsh tool/drs.tcl COMMAND --help"
    puts "commands:"
    dict for {name facts} $commands {
        lassign $facts usage text
        puts [format "  %-7s %s" $name $text]
        if {$usage ne ""} {
            puts "          $usage"
        }
    }
}

proc drs::cli::tables {arguments} {
    set values [options $arguments {corner.arg out.arg short} {corner out}]
    set corner [dict get $values corner]
    set corners [expr {$corner eq "all" ? [drs::tables::corners] : [list $corner]}]
    if {$corner ne "all" && $corner ni [drs::tables::corners]} {
        error "unknown corner \"$corner\" (use [join [drs::tables::corners] {, }] or all)"
    }
    set short [dict exists $values short]

    # Run each corner in its own ngspice process
    set start [clock milliseconds]
    foreach corner $corners {
        drs::tables::make $corner [dict get $values out] -short $short \
            -progress [list apply {{message} {puts "tables: $message"}}]
    }
    puts [format "tables: %s done in %.1f s" [join $corners {, }] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

proc drs::cli::lookup {arguments} {
    set values [options $arguments {table.arg column.arg w.arg l.arg vds.arg vsb.arg gmid.arg vgs.arg} \
        {table column w l vds vsb}]
    set query [list -w [dict get $values w] -l [dict get $values l] -vds [dict get $values vds] \
        -vsb [dict get $values vsb]]
    foreach name {gmid vgs} {
        if {[dict exists $values $name]} {
            lappend query -$name [dict get $values $name]
        }
    }
    set table [drs::tables::read [dict get $values table]]
    puts [format %.6g [drs::tables::lookup $table [dict get $values column] {*}$query]]
}

# Print the usage of one command
proc drs::cli::usage {command} {
    variable commands
    lassign [dict get $commands $command] usage text
    puts [string trimright "usage: tclsh tool/drs.tcl $command $usage"]
    puts "[string toupper $text 0 0]."
}

proc drs::cli::size {arguments} {
    set values [options $arguments {targets.arg tables.arg out.arg compare.arg} {}]
    set values [dict merge {targets design/bgmi.targets.tcl tables build/tables} $values]
    if {[dict exists $values out] == [dict exists $values compare]} {
        error "give either --out FILE or --compare FILE"
    }
    set targets [drs::size::load [dict get $values targets]]

    # Read the tables of the corner that the rules use
    set corner [dict get $targets pelgrom corner]
    set tables [dict create]
    foreach kind [drs::tables::devices] {
        dict set tables $kind [drs::tables::read [file join [dict get $values tables] ${kind}_$corner.csv]]
        if {[dict get $tables $kind grid] ne "full"} {
            error "[dict get $values tables]: the $kind table is of the grid\
                [dict get $tables $kind grid], size takes the full grid"
        }
    }

    # Measure the threshold spread, then size
    set avt [drs::size::pelgrom $corner [dict get $targets pelgrom seed] \
        [dict get $targets pelgrom count] build/sizing]
    foreach kind [dict keys $avt] {
        puts [format "size: %s A_VT %.3f mV um (sigma %s; ${corner}_mm, seed %s, %s samples a size)" \
            $kind [dict get $avt $kind avt_mv_um] \
            [join [lmap {key value} [dict remove [dict get $avt $kind] avt_mv_um] {
                format "%.3f mV at %s um" $value [string range $key 9 end]}] {, }] \
            [dict get $targets pelgrom seed] [dict get $targets pelgrom count]]
    }
    lassign [drs::size::size $targets $tables $avt] sizes notes
    foreach note $notes {
        puts "size: $note"
    }

    # Write the sizes, or hold the committed file to them
    if {[dict exists $values out]} {
        drs::size::write $sizes [dict get $values out] \
            "tclsh tool/drs.tcl size --out [dict get $values out]\n# from\
            [dict get $values targets] and the full $corner tables."
        puts "size: wrote [dict get $values out]"
        return
    }
    set committed [sizes::load [dict get $values compare]]
    set differences [drs::size::compare $sizes $committed]
    foreach line $differences {
        puts "size: $line"
    }
    if {[llength $differences]} {
        error "[dict get $values compare] differs from the sizes in [llength $differences] places"
    }
    puts "size: [dict get $values compare] equals the sizes on the 0.005 um grid"
}

proc drs::cli::check {arguments} {
    set values [options $arguments {corner.arg targets.arg sizes.arg tables.arg out.arg} {corner}]
    set values [dict merge {targets design/bgmi.targets.tcl sizes design/bgmi.sizes.tcl \
        tables build/tables out build/check} $values]
    set corner [dict get $values corner]
    if {$corner ne "all" && $corner ni [drs::tables::corners]} {
        error "unknown corner \"$corner\" (use [join [drs::tables::corners] {, }] or all)"
    }
    set corners [expr {$corner eq "all" ? [drs::tables::corners] : [list $corner]}]
    set targets [drs::size::load [dict get $values targets]]
    set sizes [sizes::load [dict get $values sizes]]
    set avt [drs::size::pelgrom [dict get $targets pelgrom corner] [dict get $targets pelgrom seed] \
        [dict get $targets pelgrom count] [file join [dict get $values out] pelgrom]]
    dict for {kind facts} $avt {
        puts [format "check: %s A_VT %.3f mV um" $kind [dict get $facts avt_mv_um]]
    }

    foreach corner $corners {
        set tables [dict create]
        foreach kind [drs::tables::devices] {
            dict set tables $kind [drs::tables::read \
                [file join [dict get $values tables] ${kind}_$corner.csv]]
        }
        set predicted [drs::predict::figures $targets $sizes $tables $corner $avt]
        set start [clock milliseconds]
        set simulated [drs::check::simulate $corner [file join [dict get $values out] $corner]]
        puts [format "check: %s, %s C, decks run in %.1f s" $corner \
            [drs::tables::temperature $corner] [expr {([clock milliseconds] - $start) / 1000.0}]]
        foreach line [drs::predict::table $predicted $simulated] {
            puts "check: $corner: $line"
        }
    }
}

# Run one command, printing any error on one line with exit status 2
proc drs::cli::main {arguments} {
    variable commands
    set status [catch {
        if {![llength $arguments]} {
            error "no command (try: tclsh tool/drs.tcl help)"
        }
        set command [lindex $arguments 0]
        set rest [lrange $arguments 1 end]

        # Answer --help before the command reads its options
        if {$command in {--help -h}} {
            help {}
        } elseif {[string match -* $command]} {
            error "unknown option $command (try: tclsh tool/drs.tcl --help)"
        } elseif {![dict exists $commands $command]} {
            error "unknown command \"$command\" (use [join [dict keys $commands] {, }])"
        } elseif {"--help" in $rest || "-h" in $rest} {
            usage $command
        } else {
            $command $rest
        }
    } message]
    if {$status} {
        puts "drs: error: [regsub -all {\s*\n\s*} $message { }]"
        exit 2
    }
    exit 0
}

drs::cli::main $argv
