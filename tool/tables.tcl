# gm/ID tables

package require csv

namespace eval drs::tables {
    # Devices with their channel and the L range of the kit's models (um)
    variable devices {
        nfet_01v8_lvt {channel n lmin 0.35 lmax 20}
        pfet_01v8_lvt {channel p lmin 0.35 lmax 20}
        nfet_03v3_nvt {channel n lmin 0.5 lmax 0.9}
    }

    # Corners and their temperatures (C)
    variable corners {tt 27 ss 85 ff -40}

    # Grids: L (um) and VGS sweep (start stop step) per device, VDS and VSB (V)
    variable grids {
        full {
            l {
                nfet_01v8_lvt {0.35 0.5 0.75 1 1.5 2 3 4 6 8 12 16 20}
                pfet_01v8_lvt {0.35 0.5 0.75 1 1.5 2 3 4 6 8 12 16 20}
                nfet_03v3_nvt {0.5 0.6 0.7 0.8 0.9}
            }
            vgs {
                nfet_01v8_lvt {0 1.2 0.025}
                pfet_01v8_lvt {0 1.2 0.025}
                nfet_03v3_nvt {-0.3 1.2 0.025}
            }
            vds {0.1 0.3 0.6 0.9 1.2}
            vsb {0 0.2 0.4}
        }
        short {
            l {
                nfet_01v8_lvt {0.35 1 4 20}
                pfet_01v8_lvt {0.35 1 4 20}
                nfet_03v3_nvt {0.5 0.9}
            }
            vgs {
                nfet_01v8_lvt {0 1.2 0.05}
                pfet_01v8_lvt {0 1.2 0.05}
                nfet_03v3_nvt {-0.3 1.2 0.05}
            }
            vds {0.3 0.6}
            vsb {0 0.2}
        }
    }

    # Every table is drawn at this W (um)
    variable width 1

    variable columns {L VGS VDS VSB ID gm gds gm/ID ID/W gm/gds VTH VDSAT}
    variable units {um V V V A S S 1/V A/um V/V V V}
    variable parameters {id gm gds vth vdsat}
}

# Make the header row with units
proc drs::tables::header {} {
    variable columns
    variable units
    lmap column $columns unit $units {string cat $column " (" $unit ")"}
}

proc drs::tables::devices {} {
    variable devices
    dict keys $devices
}

proc drs::tables::corners {} {
    variable corners
    dict keys $corners
}

proc drs::tables::temperature {corner} {
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner \"$corner\" (use [join [dict keys $corners] {, }])"
    }
    dict get $corners $corner
}

proc drs::tables::grid {name} {
    variable grids
    if {![dict exists $grids $name]} {
        error "unknown grid \"$name\" (use [join [dict keys $grids] {, }])"
    }
    dict get $grids $name
}

# List the VGS points of a sweep, rounded to the nanovolt
proc drs::tables::sweep {start stop step} {
    set count [expr {int(round(($stop - $start) / $step)) + 1}]
    set points {}
    for {set index 0} {$index < $count} {incr index} {
        lappend points [expr {round(($start + $index * $step) * 1e9) / 1e9}]
    }
    return $points
}

# Name an instance and its data file
proc drs::tables::tag {device l} {
    return ${device}_l[string map {. p} $l]
}

# List the saved vectors of one instance: drain and bulk nodes, then its parameters
proc drs::tables::vectors {device l} {
    variable parameters
    set vectors [list v(d_$device) v(b_$device)]
    foreach parameter $parameters {
        lappend vectors "@m.x[tag $device $l].msky130_fd_pr__$device\[$parameter\]"
    }
    return $vectors
}

# Write the deck of one corner, with every device and L at once and one model load
proc drs::tables::deck {corner gridName} {
    variable devices
    variable width
    set grid [grid $gridName]
    set temperature [temperature $corner]

    # Instances of a kind share their gate, drain and bulk sources.
    # The pfet sources are turned around so that every swept value is a
    # magnitude referred to the source.
    set netlist [list ".lib [drs::ngspice::library] $corner" ".temp $temperature"]
    foreach {device facts} $devices {
        lappend netlist "" "* $device"
        if {[dict get $facts channel] eq "n"} {
            lappend netlist "vg_$device g_$device 0 0" "vd_$device d_$device 0 0" \
                "vb_$device 0 b_$device 0"
        } else {
            lappend netlist "vg_$device 0 g_$device 0" "vd_$device 0 d_$device 0" \
                "vb_$device b_$device 0 0"
        }
        foreach l [dict get $grid l $device] {
            lappend netlist "x[tag $device $l] d_$device g_$device 0 b_$device\
                sky130_fd_pr__$device w=$width l=$l"
        }
    }

    # Save only what the tables need
    set control [list "set wr_singlescale" "set wr_vecnames" "set appendwrite"]
    foreach device [dict keys $devices] {
        foreach l [dict get $grid l $device] {
            lappend control "save [join [vectors $device $l]]"
        }
    }

    # Sweep the gate of each kind at every VDS and VSB
    lappend control "foreach vds [dict get $grid vds]" "  foreach vsb [dict get $grid vsb]"
    foreach device [dict keys $devices] {
        lappend control "    alter vd_$device dc = \$vds" "    alter vb_$device dc = \$vsb" \
            "    dc vg_$device [join [dict get $grid vgs $device]]"
        foreach l [dict get $grid l $device] {
            lappend control "    wrdata [tag $device $l].dat [join [vectors $device $l]]"
        }
    }
    lappend control "  end" "end"
    drs::ngspice::deck "gm/ID tables, sky130 $corner at $temperature C" \
        [join $netlist \n] [join $control \n]
}

# Read one wrdata file and check it against the grid
proc drs::tables::readData {path device l grid} {
    variable devices
    if {![file isfile $path]} {
        error "$path: no such file (ngspice wrote no data)"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set names [list v-sweep {*}[vectors $device $l]]
    set vgsPoints [sweep {*}[dict get $grid vgs $device]]
    set vdsPoints [dict get $grid vds]
    set vsbPoints [dict get $grid vsb]
    set expected [expr {[llength $vgsPoints] * [llength $vdsPoints] * [llength $vsbPoints]}]
    set sign [expr {[dict get $devices $device channel] eq "n" ? 1.0 : -1.0}]

    # List the bias of each row, VDS outside, then VSB, then VGS
    set bias {}
    foreach vds $vdsPoints {
        foreach vsb $vsbPoints {
            foreach vgs $vgsPoints {
                lappend bias [list $vgs $vds $vsb]
            }
        }
    }

    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }

        # Check each block's header
        if {[lindex $fields 0] eq "v-sweep"} {
            if {[string tolower $fields] ne [string tolower $names]} {
                error "$path:$number: columns \"$fields\", expected \"$names\""
            }
            continue
        }

        if {[llength $fields] != [llength $names]} {
            error "$path:$number: [llength $fields] fields, expected [llength $names]"
        }
        foreach field $fields name $names {
            if {![string is double -strict $field]} {
                error "$path:$number: $name \"$field\" is not a number"
            }
        }
        if {[llength $rows] >= $expected} {
            error "$path:$number: more rows than the grid asks for ($expected)"
        }

        # Refer the bias to the source and check it is the grid's
        lassign $fields vgs drain bulk id gm gds vth vdsat
        set vds [expr {$sign * $drain}]
        set vsb [expr {-$sign * $bulk}]
        lassign [lindex $bias [llength $rows]] wantVgs wantVds wantVsb
        if {abs($vgs - $wantVgs) > 1e-6 || abs($vds - $wantVds) > 1e-6 || abs($vsb - $wantVsb) > 1e-6} {
            error "$path:$number: bias VGS $vgs VDS $vds VSB $vsb, the grid asks for\
                VGS $wantVgs VDS $wantVds VSB $wantVsb"
        }
        if {$id <= 0} {
            error "$path:$number: ID $id is not positive"
        }
        lappend rows [list $wantVgs $wantVds $wantVsb $id $gm $gds $vth $vdsat]
    }
    if {[llength $rows] != $expected} {
        error "$path: [llength $rows] rows, the grid asks for $expected"
    }
    return $rows
}

# Run one corner in one ngspice process and return the rows of each device
proc drs::tables::simulate {corner gridName folder args} {
    variable devices
    variable width
    set options [dict merge {-progress {}} $args]
    set grid [grid $gridName]
    set name tables_$corner

    set count 0
    foreach device [dict keys $devices] {
        incr count [llength [dict get $grid l $device]]
    }
    set biases [expr {[llength [dict get $grid vds]] * [llength [dict get $grid vsb]]}]
    Say $options "$corner: ngspice on $count instances at $biases drain and bulk biases"
    set start [clock milliseconds]
    drs::ngspice::run [deck $corner $gridName] -dir $folder -name $name -timeout 1800
    set run $drs::ngspice::folder
    Say $options [format "%s: ngspice done in %.1f s (%s)" $corner \
        [expr {([clock milliseconds] - $start) / 1000.0}] $run]

    # Turn each instance's data into table rows
    set tables [dict create]
    foreach device [dict keys $devices] {
        set rows {}
        foreach l [dict get $grid l $device] {
            set path [file join $run [tag $device $l].dat]
            foreach row [readData $path $device $l $grid] {
                lassign $row vgs vds vsb id gm gds vth vdsat
                lappend rows [list $l $vgs $vds $vsb $id $gm $gds \
                    [expr {$gm / $id}] [expr {$id / $width}] [expr {$gm / $gds}] $vth $vdsat]
            }
        }
        dict set tables $device $rows
    }
    return $tables
}

# Make the first line of a table
proc drs::tables::comment {device corner out short} {
    variable devices
    variable width
    set command "tclsh tool/drs.tcl tables --corner $corner --out $out"
    if {$short} {
        append command " --short"
    }
    if {[dict get $devices $device channel] eq "p"} {
        set signs "values are magnitudes referred to the source (VGS is VSG, VDS is VSD,\
            VSB is VBS, ID flows from source to drain, VTH is the VSG threshold)"
    } elseif {$device eq "nfet_03v3_nvt"} {
        set signs "values are referred to the source, VGS and VTH keep their sign\
            (VTH is below zero at short L)"
    } else {
        set signs "values are referred to the source"
    }
    return "# generated by: $command; models: sky130.lib.spice section $corner;\
        temperature [temperature $corner] C; W $width um, ID/W per um of W;\
        device $device; $signs"
}

# Write the tables of one corner
proc drs::tables::make {corner out args} {
    set options [dict merge {-short 0 -progress {}} $args]
    set short [dict get $options -short]
    set gridName [expr {$short ? "short" : "full"}]
    temperature $corner
    file mkdir $out
    set tables [simulate $corner $gridName [file join $out run] -progress [dict get $options -progress]]

    set paths {}
    foreach device [dict keys $tables] {
        set path [file join $out ${device}_$corner.csv]
        set channel [open $path w]
        puts $channel [comment $device $corner $out $short]
        puts $channel [csv::join [header]]
        foreach row [dict get $tables $device] {
            puts $channel [csv::join [lmap value $row {format %.7g $value}]]
        }
        close $channel
        Say $options "$corner: wrote $path ([llength [dict get $tables $device]] rows)"
        lappend paths $path
    }
    return $paths
}

# Report progress through the caller's command
proc drs::tables::Say {options message} {
    set command [dict get $options -progress]
    if {[llength $command]} {
        {*}$command $message
    }
}

# Read a table into a dict that lookup takes
proc drs::tables::read {path} {
    variable columns
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    # Keep the facts of the first line
    set table [dict create path $path device {} corner {} temperature {}]
    set number 0
    foreach line $lines {
        if {[string index $line 0] ne "#"} {
            break
        }
        incr number
        if {$number == 1} {
            regexp {device (\w+)} $line -> device
            regexp {section (\w+)} $line -> corner
            regexp {temperature (-?[\d.]+) C} $line -> temperature
            foreach key {device corner temperature} {
                if {[info exists $key]} {
                    dict set table $key [set $key]
                }
            }
        }
    }

    # Check the header row
    set header [header]
    set line [lindex $lines $number]
    incr number
    set fields [lmap field [csv::split $line] {string trim $field}]
    if {[string trim $line] eq ""} {
        error "$path:$number: no header row"
    }
    if {$fields ne $header} {
        if {[string is double -strict [lindex $fields 0]]} {
            error "$path:$number: no header row, found data"
        }
        error "$path:$number: header \"[join $fields ,]\", expected \"[join $header ,]\""
    }

    # Read the rows
    set rows {}
    foreach line [lrange $lines $number end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != [llength $columns]} {
            error "$path:$number: [llength $fields] fields, the header has [llength $columns]"
        }
        foreach field $fields column $columns {
            if {![string is double -strict [string trim $field]]} {
                error "$path:$number: $column \"$field\" is not a number"
            }
        }
        lappend rows [lmap field $fields {expr {double($field)}}]
    }
    if {![llength $rows]} {
        error "$path: no data rows"
    }

    # Group the rows into VGS curves at each L, VDS and VSB
    set curves [dict create]
    foreach row $rows {
        lassign $row l vgs vds vsb
        dict lappend curves [Key $l $vds $vsb] $row
    }
    dict for {key curve} $curves {
        dict set curves $key [lsort -real -index 1 $curve]
    }
    foreach {name index} {l 0 vds 2 vsb 3} {
        dict set table $name [lsort -real -unique [lmap row $rows {lindex $row $index}]]
    }
    dict set table rows $rows
    dict set table curves $curves
    return $table
}

proc drs::tables::Key {l vds vsb} {
    format "%.6g %.6g %.6g" $l $vds $vsb
}

# Find the neighbours of a value in sorted points with their weights, none outside
proc drs::tables::Bracket {points value} {
    set eps [expr {1e-9 * max(1.0, abs([lindex $points 0]), abs([lindex $points end]))}]
    if {$value < [lindex $points 0] - $eps || $value > [lindex $points end] + $eps} {
        return {}
    }
    foreach low [lrange $points 0 end-1] high [lrange $points 1 end] {
        if {abs($value - $low) <= $eps} {
            return [list [list $low 1.0]]
        }
        if {$value < $high - $eps} {
            set weight [expr {($value - $low) / ($high - $low)}]
            return [list [list $low [expr {1.0 - $weight}]] [list $high $weight]]
        }
    }
    return [list [list [lindex $points end] 1.0]]
}

# Name a curve in messages
proc drs::tables::Where {table l vds vsb} {
    set device [dict get $table device]
    if {$device eq ""} {
        set device "the table"
    }
    format "%s at L %g um, VDS %g V, VSB %g V (%s)" $device $l $vds $vsb [dict get $table path]
}

# Take a column on one VGS curve, at a VGS or on the falling side of gm/ID
proc drs::tables::OnCurve {table l vds vsb index mode target} {
    set curve [dict get $table curves [Key $l $vds $vsb]]
    if {$mode eq "vgs"} {
        set points [lmap row $curve {lindex $row 1}]
        set pairs [Bracket $points $target]
        if {![llength $pairs]} {
            error [format "VGS %s V is outside %g V to %g V of %s" $target \
                [lindex $points 0] [lindex $points end] [Where $table $l $vds $vsb]]
        }
        set value 0.0
        foreach pair $pairs {
            lassign $pair vgs weight
            set row [lindex $curve [lsearch -real -exact -index 1 $curve $vgs]]
            set value [expr {$value + $weight * [lindex $row $index]}]
        }
        return $value
    }

    # Find the peak, then walk down the curve above it
    set gmids [lmap row $curve {lindex $row 7}]
    set peak 0
    for {set position 1} {$position < [llength $gmids]} {incr position} {
        if {[lindex $gmids $position] > [lindex $gmids $peak]} {
            set peak $position
        }
    }
    set top [lindex $gmids $peak]
    set lowest [tcl::mathfunc::min {*}[lrange $gmids $peak end]]
    if {$target > $top} {
        error "gm/ID $target 1/V is above the peak [format %.4g $top] 1/V\
            of [Where $table $l $vds $vsb]"
    }
    if {$target < $lowest} {
        error "gm/ID $target 1/V is below the lowest value [format %.4g $lowest] 1/V\
            of [Where $table $l $vds $vsb]"
    }
    for {set position $peak} {$position < [llength $curve] - 1} {incr position} {
        set high [lindex $gmids $position]
        set low [lindex $gmids [expr {$position + 1}]]
        if {$target == $high} {
            return [lindex $curve $position $index]
        }
        if {$high > $target && $target >= $low} {
            set weight [expr {($high - $target) / ($high - $low)}]
            set first [lindex $curve $position $index]
            set second [lindex $curve [expr {$position + 1}] $index]
            return [expr {$first + $weight * ($second - $first)}]
        }
    }
    return [lindex $curve end $index]
}

# Look up any column at a gm/ID or a VGS, interpolated in L, VDS and VSB
proc drs::tables::lookup {table column args} {
    variable columns
    if {[catch {dict exists $table curves} isTable] || !$isTable} {
        set table [read $table]
    }
    set index [lsearch -exact -nocase $columns $column]
    if {$index < 0} {
        error "unknown column \"$column\" (use [join $columns {, }])"
    }

    # Check the options
    set usage "lookup TABLE COLUMN -l L -vds V -vsb V (-gmid G | -vgs V)"
    if {[llength $args] % 2} {
        error "wrong arguments, use: $usage"
    }
    set quantities {-l L -vds VDS -vsb VSB -gmid gm/ID -vgs VGS}
    set options [dict create]
    foreach {option value} $args {
        if {![dict exists $quantities $option]} {
            error "unknown option \"$option\", use: $usage"
        }
        if {![string is double -strict $value]} {
            error "[dict get $quantities $option] \"$value\" is not a number"
        }
        dict set options $option $value
    }
    foreach option {-l -vds -vsb} {
        if {![dict exists $options $option]} {
            error "missing $option, use: $usage"
        }
    }
    if {[dict exists $options -gmid] == [dict exists $options -vgs]} {
        error "give either -gmid or -vgs, not both or neither, use: $usage"
    }
    set mode [expr {[dict exists $options -gmid] ? "gmid" : "vgs"}]
    set target [dict get $options -$mode]

    # Bracket L, VDS and VSB in the table's grid
    set path [dict get $table path]
    set device [dict get $table device]
    foreach {option name unit key} {-l L um l -vds VDS V vds -vsb VSB V vsb} {
        set points [dict get $table $key]
        set value [dict get $options $option]
        set pairs($key) [Bracket $points $value]
        if {![llength $pairs($key)]} {
            set what [expr {$device eq "" ? "" : " of $device"}]
            error [format "%s %s %s is outside the range%s in %s, %g %s to %g %s" $name $value \
                $unit $what $path [lindex $points 0] $unit [lindex $points end] $unit]
        }
    }

    # Weigh the curves around the point
    set result 0.0
    foreach lPair $pairs(l) {
        foreach vdsPair $pairs(vds) {
            foreach vsbPair $pairs(vsb) {
                lassign $lPair l lWeight
                lassign $vdsPair vds vdsWeight
                lassign $vsbPair vsb vsbWeight
                set weight [expr {$lWeight * $vdsWeight * $vsbWeight}]
                if {![dict exists $table curves [Key $l $vds $vsb]]} {
                    error "no curve for [Where $table $l $vds $vsb]"
                }
                set value [OnCurve $table $l $vds $vsb $index $mode $target]
                set result [expr {$result + $weight * $value}]
            }
        }
    }
    return $result
}
