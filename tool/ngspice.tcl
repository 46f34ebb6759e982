# ngspice driver

namespace eval drs::ngspice {
    variable program ngspice
    variable timeout 600
    variable counter 0
    variable lib {}
    variable folder {}
}

# Model file of the kit, read once per ngspice process
proc drs::ngspice::library {} {
    variable lib
    if {$lib ne {}} {
        return $lib
    }
    set root /opt/pdk
    if {[info exists ::env(PDK_ROOT)]} {
        set root $::env(PDK_ROOT)
    }
    set path [file join $root sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "ngspice: no model library at $path (set PDK_ROOT)"
    }
    return $path
}

# Write a deck: title, netlist lines and a .control script
proc drs::ngspice::deck {title netlist control} {
    set lines [list "* $title" {}]
    lappend lines {*}[split [string trim $netlist \n] \n] {}
    lappend lines .control "set num_threads=1"
    lappend lines {*}[split [string trim $control \n] \n]
    lappend lines .endc .end
    return [join $lines \n]\n
}

# Make a run folder of its own for this worker
proc drs::ngspice::rundir {base name} {
    variable counter
    incr counter
    set dir [file join $base "$name-[pid]-$counter"]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# List the folders up to base that do not exist yet, deepest first
proc drs::ngspice::missing {base} {
    set folders {}
    set path [file normalize $base]
    while {![file exists $path] && $path ne [file dirname $path]} {
        lappend folders $path
        set path [file dirname $path]
    }
    return $folders
}

# Run a deck in batch and return every name = value line as a dict. The run
# folder is deleted after a good run unless -keep 1 asks for it, in which
# case drs::ngspice::folder names it for files that the deck wrote.
proc drs::ngspice::run {text args} {
    variable program
    variable timeout
    variable folder
    set folder {}
    set options [dict create -dir build/run -name deck -timeout $timeout -keep 0]
    if {[llength $args] % 2} {
        error "ngspice: option [lindex $args end] needs a value"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "ngspice: unknown option $option (use [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }
    if {![string is boolean -strict [dict get $options -keep]]} {
        error "ngspice: -keep [dict get $options -keep] is not 0 or 1"
    }

    # Find the programs before anything is written
    foreach command [list timeout $program] {
        if {[auto_execok $command] eq {}} {
            error "ngspice: '$command' is not on PATH (deck [dict get $options -name] not run)"
        }
    }

    set created [missing [dict get $options -dir]]
    set dir [rundir [dict get $options -dir] [dict get $options -name]]
    set folder $dir
    set deck [file join $dir [dict get $options -name].cir]
    set log [file join $dir [dict get $options -name].log]

    # Write the deck and the start-up file that the kit's models need
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    close $channel

    set here [pwd]
    cd $dir
    set status [catch {
        exec timeout [dict get $options -timeout] $program -b [file tail $deck] \
            >& [file tail $log]
    } message options_exec]
    cd $here

    # Keep the folder of a failed run, since the error names its deck and log
    if {$status} {
        set code [lindex [dict get $options_exec -errorcode] 2]
        if {$code eq 124} {
            error "ngspice: time-out after [dict get $options -timeout] s (deck $deck, log $log)"
        }

        # Name the first complaint of the log where there is one
        parse $log $deck
        error "ngspice: exit status $code (deck $deck, log $log)"
    }
    set values [parse $log $deck]
    if {![dict size $values]} {
        error "ngspice: the deck printed no name = value line (deck $deck, log $log)"
    }

    # Delete the run folder, then the empty folders that this run made for it
    if {![dict get $options -keep]} {
        file delete -force $dir
        set folder {}
        foreach path $created {
            if {[catch {file delete $path}]} {
                break
            }
        }
    }
    return $values
}

# Read a log: every name = value line, and every sign of a failed run
proc drs::ngspice::parse {log {deck {}}} {
    if {![file readable $log]} {
        error "ngspice: no log at $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    set where "(deck $deck, log $log)"
    set values [dict create]
    set failed {}
    set repeated {}
    foreach line [split $text \n] {
        set line [string trim $line]

        # Keep failed measures
        if {[regexp {^Error: measure\s+(\w+)} $line -> name]
                || [regexp {^meas\w*\s+\w+\s+(\w+)\s.*failed!} $line -> name]} {
            if {$name ni $failed} {
                lappend failed $name
            }
            continue
        }

        # Stop on anything that ngspice rejected or left out
        if {[regexp -nocase {^error\M|\merror on line\M|could not find a valid modelname|unknown subckt|no such vector|unknown parameter|circuit not parsed|fatal error|\mignored\M|simulation interrupted} $line]} {
            error "ngspice: $line $where"
        }

        # Keep name = value lines
        if {[regexp {^([A-Za-z_][\w.\[\]@#:()]*)\s*=\s*(\S+)(\s.*)?$} $line -> name value rest]} {
            if {[string match -nocase "temp" $name] || [string match -nocase "tnom" $name]} {
                continue
            }
            if {![string is double -strict $value]} {
                error "ngspice: $name = $value is not a number $where"
            }
            set name [string tolower $name]
            if {[dict exists $values $name] && $name ni $repeated} {
                lappend repeated $name
            }
            dict set values $name $value
        }
    }
    if {[llength $failed]} {
        error "ngspice: measure failed: [join $failed {, }] $where"
    }
    if {[llength $repeated]} {
        error "ngspice: printed more than once: [join $repeated {, }] $where"
    }
    return $values
}
