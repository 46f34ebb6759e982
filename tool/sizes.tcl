# Sizes against schematic

namespace eval sizes {
    variable prefix sky130_fd_pr__
    variable letters ABCDEFGHIJKLMNOPQRSTUVWXYZ
    variable deviceKeys {kind w l nf series}
    variable operatingKeys {vcom vrst window_us}
}

proc sizes::IsDecimal {value} {
    regexp {^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$} $value
}

proc sizes::IsCount {value} {
    expr {[string is integer -strict $value] && $value > 0}
}

proc sizes::CheckDict {path what value} {
    if {[catch {dict size $value} size] || 2 * $size != [llength $value]} {
        error "$path: $what is not a list of distinct keys and values"
    }
}

proc sizes::ReadFile {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Evaluate a Tcl data file command by command in a safe interpreter, naming
# the failing line, and return the value of one variable
proc sizes::EvalFile {path variable} {
    set text [ReadFile $path]
    set child [interp create -safe]
    interp limit $child command -value 1000000
    try {
        set command ""
        set number 0
        foreach line [split $text \n] {
            incr number
            if {[string trim $command] eq ""} {
                set start $number
            }
            append command $line \n
            if {[info complete $command]} {
                if {[catch {$child eval $command} message]} {
                    error "$path:$start: $message"
                }
                set command ""
            }
        }
        if {[string trim $command] ne ""} {
            error "$path:$start: command not complete, missing close-brace or quote"
        }
        if {[catch {$child eval [list set $variable]} value]} {
            error "$path: does not set the variable $variable"
        }
    } finally {
        interp delete $child
    }
    return $value
}

proc sizes::load {path} {
    variable letters
    variable deviceKeys
    variable operatingKeys
    set sizes [EvalFile $path sizes]

    # Check the devices of the pixel and, where given, of the row half
    CheckDict $path sizes $sizes
    foreach key {devices operating} {
        if {![dict exists $sizes $key]} {
            error "$path: sizes has no $key"
        }
    }
    foreach group {devices rowhalf} {
        if {[dict exists $sizes $group]} {
            CheckDevices $path $group [dict get $sizes $group]
        }
    }

    # Check the operating values
    set operating [dict get $sizes operating]
    CheckDict $path operating $operating
    foreach key $operatingKeys {
        if {![dict exists $operating $key]} {
            error "$path: operating has no $key"
        }
    }
    dict for {key value} $operating {
        if {![IsDecimal $value]} {
            error "$path: operating $key \"$value\" is not a number"
        }
    }
    return $sizes
}

proc sizes::CheckDevices {path group devices} {
    variable letters
    variable deviceKeys
    CheckDict $path $group $devices
    if {[dict size $devices] == 0} {
        if {$group eq "devices"} {
            error "$path: no devices"
        }
        error "$path: no devices in $group"
    }
    dict for {name device} $devices {
        CheckDict $path "device $name" $device
        foreach key [dict keys $device] {
            if {$key ni $deviceKeys} {
                error "$path: device $name has unknown key $key"
            }
        }
        foreach key {kind w l} {
            if {![dict exists $device $key]} {
                error "$path: device $name has no $key"
            }
        }
        foreach key {w l} {
            set value [dict get $device $key]
            if {![IsDecimal $value] || $value <= 0} {
                error "$path: device $name has $key \"$value\", not a positive number"
            }
        }
        foreach key {nf series} {
            if {[dict exists $device $key] && ![IsCount [dict get $device $key]]} {
                error "$path: device $name has $key \"[dict get $device $key]\", not a positive integer"
            }
        }

        # Limit series to the letters A to Z used in instance names
        if {[dict exists $device series]
                && [dict get $device series] > [string length $letters]} {
            error "$path: device $name has series above [string length $letters]"
        }
    }
}

# Take a plain value as um and a suffixed one as metres, so w=0.42 and
# w=420n both give 0.42.
proc sizes::Length {value} {
    set scales {meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[kmunpf])?$} \
            $value -> number suffix]} {
        return -code error "\"$value\" is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]] * 1e6}]
}

proc sizes::spice_devices {path subckt} {
    variable prefix
    set text [ReadFile $path]

    # Join continuation lines and drop comments
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        regsub {(^|\s)\$.*$|;.*$} [string trim $line] "" line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$number: continuation line with nothing to continue"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # Collect the X instances of the subcircuit
    set devices {}
    set inside 0
    set first 0
    foreach entry $lines {
        lassign $entry number line
        set where "$path:$number"
        regsub -all {\s*=\s*} $line "=" line
        set tokens [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $tokens 0]]

        # Find the subcircuit, and read on to catch a second one of the same name
        if {!$inside} {
            if {$keyword eq ".subckt" && [string equal -nocase [lindex $tokens 1] $subckt]} {
                if {$first} {
                    error "$where: subcircuit $subckt defined again, first at line $first"
                }
                set first $number
                set inside 1
            }
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }

        # Stop on control lines inside the cell, because a skipped .param,
        # .include or nested subcircuit could change what the cell holds.
        if {$keyword eq ".subckt"} {
            error "$where: subcircuit [lindex $tokens 1] nested inside $subckt cannot be checked"
        }
        if {[string index $keyword 0] eq "."} {
            error "$where: $keyword inside subcircuit $subckt cannot be checked"
        }
        set name [string toupper [lindex $tokens 0]]
        if {[string index $name 0] ne "X"} {
            error "$where: $name is not an X instance, only $prefix devices can be checked"
        }
        if {[dict exists $devices $name]} {
            error "$where: $name appears twice"
        }

        # Split nodes and model from parameters
        set positional {}
        set parameters {}
        foreach token [lrange $tokens 1 end] {
            if {[string first = $token] < 0} {
                if {[dict size $parameters] > 0} {
                    error "$where: $name has \"$token\" after its parameters"
                }
                lappend positional $token
                continue
            }
            set key [string tolower [string range $token 0 [string first = $token]-1]]
            set value [string range $token [string first = $token]+1 end]
            if {$key eq "" || $value eq ""} {
                error "$where: $name has a garbled parameter \"$token\""
            }
            if {[dict exists $parameters $key]} {
                error "$where: $name sets $key twice"
            }
            dict set parameters $key $value
        }
        if {[llength $positional] < 2} {
            error "$where: $name has no model"
        }
        set model [string tolower [lindex $positional end]]
        if {![string match $prefix* $model]} {
            error "$where: $name has model [lindex $positional end], not a $prefix device"
        }

        # Read W, L, nf and m
        set device [dict create model $model]
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$where: $name has no $key"
            }
            if {[catch {Length [dict get $parameters $key]} value]} {
                error "$where: $name $key $value"
            }
            dict set device $key $value
        }
        foreach key {nf m} {
            set value 1
            if {[dict exists $parameters $key]} {
                set value [dict get $parameters $key]
            }
            if {![IsCount $value]} {
                error "$where: $name $key \"$value\" is not a positive integer"
            }
            dict set device $key $value
        }
        dict set devices $name $device
    }
    if {!$first} {
        error "$path: no subcircuit $subckt"
    }
    if {$inside} {
        error "$path: subcircuit $subckt has no .ends"
    }
    return $devices
}

proc sizes::Differs {value expected tolerance} {
    expr {abs($value - $expected) > $tolerance * abs($expected)}
}

proc sizes::CompareInstance {name device instance found tolerance} {
    variable prefix
    set mismatches {}
    set kind [string range [dict get $found model] [string length $prefix] end]
    if {$kind ne [string tolower [dict get $device kind]]} {
        lappend mismatches "$name: $instance is $kind, sizes has [dict get $device kind]"
    }
    foreach key {w l} {
        set value [dict get $found $key]
        set expected [dict get $device $key]
        if {[Differs $value $expected $tolerance]} {
            lappend mismatches [format "%s: %s %s %g um, sizes has %g um" \
                $name $instance [string toupper $key] $value $expected]
        }
    }
    set nf 1
    if {[dict exists $device nf]} {
        set nf [dict get $device nf]
    }
    if {[dict get $found nf] != $nf} {
        lappend mismatches "$name: $instance nf [dict get $found nf], sizes has $nf"
    }
    if {[dict get $found m] != 1} {
        lappend mismatches "$name: $instance has m=[dict get $found m], sizes has no multiplier"
    }
    return $mismatches
}

proc sizes::compare {sizes devices {tolerance 0.001} {group devices}} {
    variable prefix
    variable letters
    if {![IsDecimal $tolerance] || $tolerance < 0} {
        error "tolerance \"$tolerance\" is not a non-negative number"
    }
    if {![dict exists $sizes $group]} {
        error "sizes has no $group"
    }
    set mismatches {}
    set claimed {}
    dict for {name device} [dict get $sizes $group] {
        set base X[string toupper $name]
        set series 1
        if {[dict exists $device series]} {
            set series [dict get $device series]
        }

        # Match a single device
        if {$series == 1} {
            if {![dict exists $devices $base]} {
                lappend mismatches "$name: missing from schematic, no $base"
                continue
            }
            lappend claimed $base
            lappend mismatches {*}[CompareInstance $name $device $base \
                [dict get $devices $base] $tolerance]
            continue
        }

        # Match a series stack, lettered from A
        set expected {}
        foreach letter [split [string range $letters 0 $series-1] ""] {
            lappend expected $base$letter
        }
        set present {}
        foreach instance [dict keys $devices] {
            if {[string length $instance] == [string length $base] + 1
                    && [string first $base $instance] == 0
                    && [string first [string index $instance end] $letters] >= 0} {
                lappend present $instance
            }
        }
        set present [lsort $present]
        lappend claimed {*}$present
        if {[llength $present] == 0} {
            lappend mismatches "$name: missing from schematic, no\
                [lindex $expected 0] to [lindex $expected end]"
            continue
        }
        set missing {}
        foreach instance $expected {
            if {$instance ni $present} {
                lappend missing $instance
            }
        }
        set extra {}
        foreach instance $present {
            if {$instance ni $expected} {
                lappend extra $instance
            }
        }
        if {[llength $missing] || [llength $extra]} {
            set line "$name: [llength $present] series instances in schematic, sizes has $series"
            if {[llength $missing]} {
                append line ", missing [join $missing {, }]"
            }
            if {[llength $extra]} {
                append line ", extra [join $extra {, }]"
            }
            lappend mismatches $line
        }
        foreach instance $present {
            lappend mismatches {*}[CompareInstance $name $device $instance \
                [dict get $devices $instance] $tolerance]
        }
    }

    # Report instances no entry accounts for
    foreach instance [lsort [dict keys $devices]] {
        if {$instance ni $claimed} {
            lappend mismatches "$instance: [dict get $devices $instance model]\
                in schematic, not in sizes file"
        }
    }
    return $mismatches
}
