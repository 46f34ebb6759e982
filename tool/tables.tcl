# gm/ID tables

namespace eval drs::tables {
    # Devices with their channel and the L (um) where two of the kit's model
    # bins meet inside the tables' range. The nfet_03v3_nvt current steps at
    # L = 0.6 um, so its grid holds a point on each side of that edge, and an
    # L between the two takes the lower bin's point.
    variable devices {
        nfet_01v8_lvt {channel n kinks {0.5 1 2 4 8}}
        pfet_01v8_lvt {channel p kinks {0.5 1 1.5 2 4 8}}
        nfet_03v3_nvt {channel n kinks {0.599 0.6} step {0.599 0.6}}
    }

    # Corners and their temperatures (C)
    variable corners {tt 27 ss 85 ff -40}

    # Grids: W and L (um) per device, VGS sweep (start stop step) per device,
    # VDS and VSB (V). The widths are those of one finger in the design. VDS
    # is dense below 0.3 V, where the mirror's series stacks sit just above
    # VDSAT.
    variable grids {
        full {
            w {
                nfet_01v8_lvt {0.42 1 1.5 2}
                pfet_01v8_lvt {0.42 0.6 1 2}
                nfet_03v3_nvt {0.42 1}
            }
            l {
                nfet_01v8_lvt {0.35 0.42 0.5 0.6 0.75 1 1.25 1.5 2 2.5 3 4 5 6 8 10 12 14 16 18 20}
                pfet_01v8_lvt {0.35 0.42 0.5 0.6 0.75 1 1.25 1.5 2 2.5 3 4 5 6 8 10 12 14 16 18 20}
                nfet_03v3_nvt {0.5 0.525 0.55 0.575 0.599 0.6 0.7 0.8 0.9}
            }
            vgs {
                nfet_01v8_lvt {0 1.2 0.025}
                pfet_01v8_lvt {0 1.2 0.025}
                nfet_03v3_nvt {-0.3 1.2 0.025}
            }
            vds {0.05 0.1 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.8 1 1.2}
            vsb {0 0.2 0.4}
        }
        short {
            w {
                nfet_01v8_lvt {0.42 1}
                pfet_01v8_lvt {0.42 1}
                nfet_03v3_nvt {1}
            }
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

    variable columns {W L VGS VDS VSB ID gm gds gm/ID ID/W gm/gds VTH VDSAT gmb cgg cgs cgd cdd}
    variable units {um um V V V A S S 1/V A/um V/V V V S F F F F}

    # The BSIM4 outputs cgg, cgs, cgd and cdd hold the intrinsic charge
    # model only. The overlap (cgso, cgdo, cgbo) and the drain junction
    # (capbd) are saved beside them and added, so that each column is the
    # capacitance that an .ac analysis sees at the terminals.
    variable parameters {id gm gds vth vdsat gmbs cgg cgs cgd cdd cgso cgdo cgbo capbd}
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
proc drs::tables::tag {device w l} {
    return ${device}_w[string map {. p} $w]_l[string map {. p} $l]
}

# List the saved vectors of one instance: drain and bulk nodes, then its parameters
proc drs::tables::vectors {device w l} {
    variable parameters
    set vectors [list v(d_$device) v(b_$device)]
    foreach parameter $parameters {
        lappend vectors "@m.x[tag $device $w $l].msky130_fd_pr__$device\[$parameter\]"
    }
    return $vectors
}

# Count the gate sweeps that the deck of a grid runs
proc drs::tables::sweeps {grid} {
    expr {[dict size [dict get $grid l]] * [llength [dict get $grid vds]] * [llength [dict get $grid vsb]]}
}

# Write the deck of one corner, with every device, W and L at once and one model load
proc drs::tables::deck {corner gridName} {
    variable devices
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
        foreach w [dict get $grid w $device] {
            foreach l [dict get $grid l $device] {
                lappend netlist "x[tag $device $w $l] d_$device g_$device 0 b_$device\
                    sky130_fd_pr__$device w=$w l=$l"
            }
        }
    }

    # Sweep the gate of each kind at every VDS and VSB, counting the sweeps.
    # Each sweep saves its own kind's vectors alone and its plot is dropped
    # once written, because wrdata looks every name up in the whole plot and
    # the run time grows with the product of the two.
    set control [list "set wr_singlescale" "set wr_vecnames" "set appendwrite" "let sweeps = 0"]
    lappend control "foreach vds [dict get $grid vds]" "  foreach vsb [dict get $grid vsb]"
    foreach device [dict keys $devices] {
        lappend control "    delete all"
        foreach w [dict get $grid w $device] {
            foreach l [dict get $grid l $device] {
                lappend control "    save [join [vectors $device $w $l]]"
            }
        }
        lappend control "    alter vd_$device dc = \$vds" "    alter vb_$device dc = \$vsb" \
            "    dc vg_$device [join [dict get $grid vgs $device]]"
        foreach w [dict get $grid w $device] {
            foreach l [dict get $grid l $device] {
                lappend control "    wrdata [tag $device $w $l].dat [join [vectors $device $w $l]]"
            }
        }
        lappend control "    let sweeps = sweeps + 1" "    destroy all"
    }
    lappend control "  end" "end" "print sweeps"
    drs::ngspice::deck "gm/ID tables, sky130 $corner at $temperature C" \
        [join $netlist \n] [join $control \n]
}

# Read one wrdata file and check it against the grid
proc drs::tables::readData {path device w l grid} {
    variable devices
    if {![file isfile $path]} {
        error "$path: no such file (ngspice wrote no data)"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel

    set names [list v-sweep {*}[vectors $device $w $l]]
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
    set format [join [lrepeat [llength $names] %g]]%n
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]

        # Scan the numbers in one pass, and look closer only at a line that fails
        set fields [scan $line $format]
        if {[llength $fields] != [llength $names] + 1 || [lindex $fields end] != [string length $line]} {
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
        }
        if {[llength $rows] >= $expected} {
            error "$path:$number: more rows than the grid asks for ($expected)"
        }

        # Refer the bias to the source and check it is the grid's
        lassign $fields vgs drain bulk id gm gds vth vdsat gmbs cgg cgs cgd cdd cgso cgdo cgbo capbd
        set vds [expr {$sign * $drain}]
        set vsb [expr {-$sign * $bulk}]
        lassign [lindex $bias [llength $rows]] wantVgs wantVds wantVsb
        if {abs($vgs - $wantVgs) > 1e-6 || abs($vds - $wantVds) > 1e-6 || abs($vsb - $wantVsb) > 1e-6} {
            error "$path:$number: bias VGS $vgs VDS $vds VSB $vsb, the grid asks for\
                VGS $wantVgs VDS $wantVds VSB $wantVsb"
        }
        if {$id <= 0} {
            error "$path:$number: ID [lindex [regexp -all -inline {\S+} $line] 3] is not positive"
        }

        # Add the overlap and junction terms, turning the matrix entries into magnitudes
        set gateTotal [expr {$cgg + $cgso + $cgdo + $cgbo}]
        set sourceTotal [expr {$cgso - $cgs}]
        set drainTotal [expr {$cgdo - $cgd}]
        set outputTotal [expr {$cdd + $cgdo + $capbd}]
        foreach value [list $gmbs $gateTotal $sourceTotal $drainTotal $outputTotal] \
                name {gmb cgg cgs cgd cdd} {
            if {$value <= 0} {
                error "$path:$number: $name $value is not positive"
            }
        }
        lappend rows [list $wantVgs $wantVds $wantVsb $id $gm $gds $vth $vdsat \
            $gmbs $gateTotal $sourceTotal $drainTotal $outputTotal]
    }
    if {[llength $rows] != $expected} {
        error "$path: [llength $rows] rows, the grid asks for $expected"
    }
    return $rows
}

# Run one corner in one ngspice process and return the rows of each device
proc drs::tables::simulate {corner gridName folder args} {
    variable devices
    set options [dict merge {-progress {}} $args]
    set grid [grid $gridName]
    set name tables_$corner

    set count 0
    foreach device [dict keys $devices] {
        incr count [expr {[llength [dict get $grid w $device]] * [llength [dict get $grid l $device]]}]
    }
    set biases [expr {[llength [dict get $grid vds]] * [llength [dict get $grid vsb]]}]
    Say $options "$corner: ngspice on $count instances at $biases drain and bulk biases"
    set start [clock milliseconds]
    set values [drs::ngspice::run [deck $corner $gridName] -dir $folder -name $name \
        -timeout 1800 -keep 1]
    set run $drs::ngspice::folder
    set expected [sweeps $grid]
    if {![dict exists $values sweeps] || [dict get $values sweeps] != $expected} {
        error "ngspice ran [expr {[dict exists $values sweeps] ? [dict get $values sweeps] : "no"}]\
            gate sweeps, the grid asks for $expected (deck $run/$name.cir)"
    }
    Say $options [format "%s: ngspice done in %.1f s" $corner \
        [expr {([clock milliseconds] - $start) / 1000.0}]]

    # Turn each instance's data into table rows
    set tables [dict create]
    foreach device [dict keys $devices] {
        set rows {}
        foreach w [dict get $grid w $device] {
            foreach l [dict get $grid l $device] {
                set path [file join $run [tag $device $w $l].dat]
                foreach row [readData $path $device $w $l $grid] {
                    lassign $row vgs vds vsb id gm gds vth vdsat gmb cgg cgs cgd cdd
                    lappend rows [list $w $l $vgs $vds $vsb $id $gm $gds \
                        [expr {$gm / $id}] [expr {$id / $w}] [expr {$gm / $gds}] $vth $vdsat \
                        $gmb $cgg $cgs $cgd $cdd]
                }
            }
        }
        dict set tables $device $rows
    }
    file delete -force $run
    return $tables
}

# Make the first line of a table
proc drs::tables::comment {device corner out gridName} {
    variable devices
    set command "tclsh tool/drs.tcl tables --corner $corner --out $out"
    if {$gridName eq "short"} {
        append command " --short"
    }
    if {[dict get $devices $device channel] eq "p"} {
        set signs "values are magnitudes referred to the source (VGS is VSG, VDS is VSD,\
            VSB is VBS, ID flows from source to drain, VTH is the VSG threshold,\
            gmb and the capacitances are positive as for the nfet)"
    } elseif {$device eq "nfet_03v3_nvt"} {
        set signs "values are referred to the source, VGS and VTH keep their sign\
            (VTH is below zero at short L)"
    } else {
        set signs "values are referred to the source"
    }
    return "# generated by: $command; models: sky130.lib.spice section $corner;\
        temperature [temperature $corner] C; grid $gridName; device $device;\
        W is the width of one finger, ID/W per um of W; $signs; gmb is -dID/dVSB;\
        cgg is the gate's total capacitance, cgs and cgd the gate's capacitance to\
        source and drain and cdd the drain's total, each with its overlap, and cdd\
        with the drain junction at the kit's default AD = PD = 0"
}

# Remove the folders that a failed or finished run leaves empty
proc drs::tables::Prune {folders} {
    foreach folder $folders {
        set entries [glob -nocomplain -tails -directory $folder * .*]
        if {[file isdirectory $folder] && ![llength [lsearch -all -inline -not -regexp $entries {^\.\.?$}]]} {
            file delete $folder
        }
    }
}

# Write the tables of one corner; a failed run writes no table
proc drs::tables::make {corner out args} {
    set options [dict merge {-short 0 -progress {}} $args]
    set gridName [expr {[dict get $options -short] ? "short" : "full"}]
    temperature $corner
    drs::ngspice::library
    set created [expr {![file exists $out]}]
    file mkdir $out
    set runs [file join $out run]

    set partial {}
    try {
        set tables [simulate $corner $gridName $runs -progress [dict get $options -progress]]

        # Write every table aside, then move them all into place
        set paths {}
        foreach device [dict keys $tables] {
            set path [file join $out ${device}_$corner.csv]
            lappend partial $path.partial
            set channel [open $path.partial w]
            puts $channel [comment $device $corner $out $gridName]
            puts $channel [join [header] ,]
            set format [join [lrepeat [llength [header]] %.7g] ,]
            foreach row [dict get $tables $device] {
                puts $channel [format $format {*}$row]
            }
            close $channel
            lappend paths $path
        }
        foreach path $paths {
            file rename -force $path.partial $path
            Say $options "$corner: wrote $path ([llength [dict get $tables [Device $path]]] rows)"
        }
    } on error {message details} {
        foreach path $partial {
            file delete $path
        }
        Prune [list $runs {*}[expr {$created ? [list $out] : {}}]]
        return -options $details $message
    }
    Prune [list $runs]
    return $paths
}

proc drs::tables::Device {path} {
    regsub {_[a-z]+\.csv$} [file tail $path] {} device
    return $device
}

# Report progress through the caller's command
proc drs::tables::Say {options message} {
    set command [dict get $options -progress]
    if {[llength $command]} {
        {*}$command $message
    }
}

# Read a table into a dict that lookup takes, holding it to its whole grid
proc drs::tables::read {path} {
    variable columns
    variable devices
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [::read $channel] \n]
    close $channel

    # Take the device, corner, temperature and grid from the first line
    set first [lindex $lines 0]
    if {[string index $first 0] ne "#"} {
        error "$path:1: no first line naming the device, corner and grid"
    }
    foreach {key pattern} {device {device (\S+?);} corner {section (\S+?);}
            temperature {temperature (\S+) C;} grid {grid (\S+?);}} {
        if {![regexp $pattern $first -> $key]} {
            error "$path:1: the first line names no $key"
        }
    }
    if {![dict exists $devices $device]} {
        error "$path:1: device \"$device\" is not one that the tables know\
            (use [join [dict keys $devices] {, }])"
    }
    if {[catch {temperature $corner} message]} {
        error "$path:1: $message"
    }
    if {![string is double -strict $temperature] || $temperature != [temperature $corner]} {
        error "$path:1: temperature $temperature C, corner $corner is at [temperature $corner] C"
    }
    if {[catch {grid $grid} message]} {
        error "$path:1: $message"
    }
    set table [dict create path $path device $device corner $corner temperature $temperature \
        grid $grid]

    # Check the header row
    set header [header]
    set fields [lmap field [split [lindex $lines 1] ,] {string trim $field}]
    if {[string trim [lindex $lines 1]] eq ""} {
        error "$path:2: no header row"
    }
    if {$fields ne $header} {
        if {[string is double -strict [lindex $fields 0]]} {
            error "$path:2: no header row, found data"
        }
        error "$path:2: header \"[join $fields ,]\", expected \"[join $header ,]\""
    }

    # Read the rows into curves
    set points [grid $grid]
    set vgsPoints [sweep {*}[dict get $points vgs $device]]
    set curves [dict create]
    set number 2
    set count [llength $columns]
    set format [join [lrepeat $count %g] ,]%n
    set lastBias {}
    foreach line [lrange $lines 2 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }

        # Scan the numbers in one pass, and look closer only at a row that fails
        set fields [scan $line $format]
        if {[llength $fields] != $count + 1 || [lindex $fields end] != [string length $line]} {
            set fields [split $line ,]
            if {[llength $fields] != $count} {
                error "$path:$number: [llength $fields] fields, the header has $count"
            }
            foreach field $fields column $columns {
                if {![string is double -strict [string trim $field]]} {
                    error "$path:$number: $column \"$field\" is not a number"
                }
            }
        }
        lassign $fields w l vgs vds vsb id gm gds - - - vth vdsat gmb cgg cgs cgd cdd

        # Hold gmb and the capacitances above zero like ID, gm and gds, since
        # the kit's models give them above zero at every point of the grids
        if {$id <= 0 || $gm <= 0 || $gds <= 0 || $gmb <= 0 || $cgg <= 0 || $cgs <= 0
                || $cgd <= 0 || $cdd <= 0} {
            set texts [split $line ,]
            foreach index {5 6 7 13 14 15 16 17} {
                if {[lindex $fields $index] <= 0} {
                    error "$path:$number: [lindex $columns $index] [string trim [lindex $texts $index]]\
                        is not positive"
                }
            }
        }

        # Make a curve's key once, since its rows come together
        set bias "$w $l $vds $vsb"
        if {$bias ne $lastBias} {
            set key [Key $w $l $vds $vsb]
            set lastBias $bias
        }
        dict lappend curves $key [list $vgs $id $gm $gds $vth $vdsat $gmb $cgg $cgs $cgd $cdd $number]
    }

    # Hold every curve to the grid, whole and with no row twice
    set expected {}
    foreach w [dict get $points w $device] {
        foreach l [dict get $points l $device] {
            foreach vds [dict get $points vds] {
                foreach vsb [dict get $points vsb] {
                    lappend expected [Key $w $l $vds $vsb]
                }
            }
        }
    }
    dict for {key curve} $curves {
        if {$key ni $expected} {
            lassign $key w l vds vsb
            error "$path:[lindex $curve 0 end]: W $w um, L $l um, VDS $vds V, VSB $vsb V\
                is off the grid $grid"
        }
        CheckCurve $path $key $curve $vgsPoints
    }
    foreach key $expected {
        if {![dict exists $curves $key]} {
            lassign $key w l vds vsb
            error "$path: no curve at W $w um, L $l um, VDS $vds V, VSB $vsb V of the grid $grid\
                ([dict size $curves] of [llength $expected] curves in the table)"
        }
    }

    # Keep each curve as columns in VGS order
    set stored [dict create]
    dict for {key curve} $curves {
        set curve [lsort -real -index 0 $curve]
        set columnsOfCurve [dict create]
        foreach name {vgs id gm gds vth vdsat gmb cgg cgs cgd cdd} \
                index {0 1 2 3 4 5 6 7 8 9 10} {
            dict set columnsOfCurve $name [lmap row $curve {lindex $row $index}]
        }
        dict set stored $key $columnsOfCurve
    }
    foreach name {w l} {
        dict set table $name [lsort -real [dict get $points $name $device]]
    }
    foreach name {vds vsb} {
        dict set table $name [lsort -real [dict get $points $name]]
    }
    dict set table vgs $vgsPoints
    dict set table count [expr {[llength $expected] * [llength $vgsPoints]}]
    dict set table curves $stored
    return $table
}

# Hold one curve to the VGS points of the grid
proc drs::tables::CheckCurve {path key curve vgsPoints} {
    lassign $key w l vds vsb
    set where "W $w um, L $l um, VDS $vds V, VSB $vsb V"
    set seen [dict create]
    set start [lindex $vgsPoints 0]
    set step [expr {([lindex $vgsPoints end] - $start) / ([llength $vgsPoints] - 1)}]
    foreach row $curve {
        set vgs [lindex $row 0]
        set number [lindex $row end]
        set position [expr {int(round(($vgs - $start) / $step))}]
        if {$position < 0 || $position >= [llength $vgsPoints]
                || abs([lindex $vgsPoints $position] - $vgs) > 1e-6} {
            error "$path:$number: VGS $vgs V at $where is off the grid"
        }
        if {[dict exists $seen $position]} {
            error "$path:$number: repeats the point of line [dict get $seen $position]"
        }
        dict set seen $position $number
    }
    if {[dict size $seen] != [llength $vgsPoints]} {
        error "$path: the curve at $where holds [dict size $seen] of [llength $vgsPoints] VGS points"
    }
}

proc drs::tables::Key {w l vds vsb} {
    format "%.6g %.6g %.6g %.6g" $w $l $vds $vsb
}

# Find a point within a microvolt, or -1
proc drs::tables::Nearest {points value} {
    set position 0
    foreach point $points {
        if {abs($point - $value) <= 1e-6} {
            return $position
        }
        incr position
    }
    return -1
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

# Weigh the grid points around a value by a cubic Hermite curve through four
# neighbours, with slopes from the points on either side. A slope is taken
# from one side only at a kink, where the kit's model bins meet. Linear
# weighs the two neighbours alone.
proc drs::tables::Weights {points value scale shape {kinks {}}} {
    if {$scale eq "log" && $value <= 0} {
        return {}
    }
    set axis [expr {$scale eq "log" ? [lmap point $points {expr {log($point)}}] : $points}]
    set x [expr {$scale eq "log" ? log($value) : double($value)}]
    set pairs [Bracket $axis $x]
    set pairs [lmap pair $pairs {list [Nearest $axis [lindex $pair 0]] [lindex $pair 1]}]
    if {[llength $pairs] != 2 || $shape eq "linear"} {
        return [lmap pair $pairs {list [lindex $points [lindex $pair 0]] [lindex $pair 1]}]
    }
    set index [lindex $pairs 0 0]
    set next [expr {$index + 1}]
    set x1 [lindex $axis $index]
    set x2 [lindex $axis $next]
    set span [expr {$x2 - $x1}]
    set t [expr {($x - $x1) / $span}]
    set h00 [expr {2 * $t ** 3 - 3 * $t ** 2 + 1}]
    set h10 [expr {$t ** 3 - 2 * $t ** 2 + $t}]
    set h01 [expr {-2 * $t ** 3 + 3 * $t ** 2}]
    set h11 [expr {$t ** 3 - $t ** 2}]
    set kinked [lmap kink $kinks {Nearest $points $kink}]

    # Start from the two points, then add each slope's share. A slope is
    # central where both sides lie in one bin, and else from a parabola
    # through the interval and the next point on its own side.
    set weight($index) $h00
    set weight($next) $h01
    set last [expr {[llength $axis] - 1}]
    set previous [expr {$index - 1}]
    set after [expr {$index + 2}]
    if {$index > 0 && $index ni $kinked} {
        Share weight [expr {$span * $h10}] [list $previous $next] [list \
            [expr {-1.0 / ($x2 - [lindex $axis $previous])}] \
            [expr {1.0 / ($x2 - [lindex $axis $previous])}]]
    } elseif {$after <= $last && $next ni $kinked} {
        Share weight [expr {$span * $h10}] [list $index $next $after] \
            [Slope [lrange $axis $index $after] 0]
    } else {
        Share weight $h10 [list $index $next] {-1.0 1.0}
    }
    if {$after <= $last && $next ni $kinked} {
        Share weight [expr {$span * $h11}] [list $index $after] [list \
            [expr {-1.0 / ([lindex $axis $after] - $x1)}] \
            [expr {1.0 / ([lindex $axis $after] - $x1)}]]
    } elseif {$index > 0 && $index ni $kinked} {
        Share weight [expr {$span * $h11}] [list $previous $index $next] \
            [Slope [lrange $axis $previous $next] 2]
    } else {
        Share weight $h11 [list $index $next] {-1.0 1.0}
    }
    lmap position [lsort -integer [array names weight]] {
        list [lindex $points $position] $weight($position)
    }
}

# Add a slope's share to the weights of its points
proc drs::tables::Share {name scale positions coefficients} {
    upvar 1 $name weight
    foreach position $positions coefficient $coefficients {
        if {![info exists weight($position)]} {
            set weight($position) 0.0
        }
        set weight($position) [expr {$weight($position) + $scale * $coefficient}]
    }
}

# Give the coefficients of the slope of a parabola through three points at one of them
proc drs::tables::Slope {axis at} {
    lassign $axis x0 x1 x2
    set x [lindex $axis $at]
    list [expr {(2 * $x - $x1 - $x2) / (($x0 - $x1) * ($x0 - $x2))}] \
        [expr {(2 * $x - $x0 - $x2) / (($x1 - $x0) * ($x1 - $x2))}] \
        [expr {(2 * $x - $x0 - $x1) / (($x2 - $x0) * ($x2 - $x1))}]
}

# Name a curve in messages
proc drs::tables::Where {table key} {
    lassign $key w l vds vsb
    format "%s at W %g um, L %g um, VDS %g V, VSB %g V (%s)" [dict get $table device] \
        $w $l $vds $vsb [dict get $table path]
}

# Interpolate a curve's column at VGS through four neighbours (Catmull-Rom)
proc drs::tables::Spline {vgsPoints values vgs} {
    set count [llength $vgsPoints]
    set step [expr {([lindex $vgsPoints end] - [lindex $vgsPoints 0]) / ($count - 1)}]
    set index [expr {int(floor(($vgs - [lindex $vgsPoints 0]) / $step + 1e-9))}]
    set index [expr {min(max($index, 0), $count - 2)}]
    set t [expr {($vgs - [lindex $vgsPoints $index]) / $step}]
    set p1 [lindex $values $index]
    set p2 [lindex $values $index+1]
    set p0 [expr {$index > 0 ? [lindex $values $index-1] : 2.0 * $p1 - $p2}]
    set p3 [expr {$index < $count - 2 ? [lindex $values $index+2] : 2.0 * $p2 - $p1}]
    expr {$p1 + 0.5 * $t * ($p2 - $p0 + $t * (2.0 * $p0 - 5.0 * $p1 + 4.0 * $p2 - $p3
        + $t * (3.0 * ($p1 - $p2) + $p3 - $p0)))}
}

# Take the log of ID, gm, gds and gmb on a curve, where the device is exponential
proc drs::tables::Logs {curve} {
    foreach name {id gm gds gmb} {
        dict set curve log$name [lmap value [dict get $curve $name] {expr {log($value)}}]
    }
    return $curve
}

# Find the VGS of a gm/ID on the falling side of a curve, above its peak
proc drs::tables::GmidVgs {table key curve target} {
    set vgsPoints [dict get $table vgs]
    set gmids [lmap gm [dict get $curve gm] id [dict get $curve id] {expr {$gm / $id}}]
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
            of [Where $table $key]"
    }
    if {$target < $lowest} {
        error "gm/ID $target 1/V is below the lowest value [format %.4g $lowest] 1/V\
            of [Where $table $key]"
    }
    for {set position $peak} {$position < [llength $gmids] - 1} {incr position} {
        set high [lindex $gmids $position]
        set low [lindex $gmids $position+1]
        if {$target == $high} {
            return [lindex $vgsPoints $position]
        }
        if {$high > $target && $target >= $low} {
            break
        }
    }
    if {$position == [llength $gmids] - 1} {
        return [lindex $vgsPoints end]
    }

    # Bisect the interpolated gm/ID between the two grid points
    set below [lindex $vgsPoints $position]
    set above [lindex $vgsPoints $position+1]
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {0.5 * ($below + $above)}]
        set gmid [expr {exp([Spline $vgsPoints [dict get $curve loggm] $middle]
            - [Spline $vgsPoints [dict get $curve logid] $middle])}]
        if {$gmid > $target} {
            set below $middle
        } else {
            set above $middle
        }
    }
    expr {0.5 * ($below + $above)}
}

# Evaluate every column on one curve at a VGS, logs for ID, gm, gds and gmb
proc drs::tables::OnCurve {table key mode target} {
    set curve [Logs [dict get $table curves $key]]
    set vgsPoints [dict get $table vgs]
    if {$mode eq "gmid"} {
        set vgs [GmidVgs $table $key $curve $target]
    } else {
        if {![llength [Bracket $vgsPoints $target]]} {
            error [format "VGS %s V is outside %g V to %g V of %s" $target \
                [lindex $vgsPoints 0] [lindex $vgsPoints end] [Where $table $key]]
        }
        set vgs $target
    }
    set values [dict create vgs $vgs]
    foreach name {logid loggm loggds loggmb vth vdsat cgg cgs cgd cdd} {
        dict set values $name [Spline $vgsPoints [dict get $curve $name] $vgs]
    }
    return $values
}

# Look up any column at a gm/ID or a VGS. Between grid points ID, gm, gds and
# gmb are interpolated as logs, in log W and log L, so that weak inversion and
# the knee above VDSAT follow the device. The capacitances take the same
# weights as plain values.
proc drs::tables::lookup {table column args} {
    variable columns
    variable devices
    if {[catch {dict exists $table curves} isTable] || !$isTable} {
        set table [read $table]
    }
    set index [lsearch -exact -nocase $columns $column]
    if {$index < 0} {
        error "unknown column \"$column\" (use [join $columns {, }])"
    }
    set column [lindex $columns $index]

    # Check the options
    set usage "lookup TABLE COLUMN -w W -l L -vds V -vsb V (-gmid G | -vgs V)"
    if {[llength $args] % 2} {
        error "wrong arguments, use: $usage"
    }
    set quantities {-w W -l L -vds VDS -vsb VSB -gmid gm/ID -vgs VGS}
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
    foreach option {-w -l -vds -vsb} {
        if {![dict exists $options $option]} {
            error "missing $option, use: $usage"
        }
    }
    if {[dict exists $options -gmid] == [dict exists $options -vgs]} {
        error "give either -gmid or -vgs, not both or neither, use: $usage"
    }
    set mode [expr {[dict exists $options -gmid] ? "gmid" : "vgs"}]
    set target [dict get $options -$mode]

    # Weigh W linearly and L, VDS and VSB by cubics, W and L on a log scale
    set path [dict get $table path]
    set device [dict get $table device]
    set kinks [dict get $devices $device kinks]
    foreach {option name unit key scale shape} {-w W um w log linear -l L um l log cubic
            -vds VDS V vds log cubic -vsb VSB V vsb linear cubic} {
        set points [dict get $table $key]
        set value [dict get $options $option]
        if {$key eq "l" && [dict exists $devices $device step]} {
            lassign [dict get $devices $device step] below edge
            if {$value > $below && $value < $edge} {
                set value $below
            }
        }
        set pairs($key) [Weights $points $value $scale $shape \
            [expr {$key eq "l" ? $kinks : {}}]]
        if {![llength $pairs($key)]} {
            error [format "%s %s %s is outside the range of %s in %s, %g %s to %g %s" $name $value \
                $unit $device $path [lindex $points 0] $unit [lindex $points end] $unit]
        }
    }

    # Weigh the curves around the point, per um of W
    set sums [dict create vgs 0.0 logid 0.0 loggm 0.0 loggds 0.0 loggmb 0.0 vth 0.0 vdsat 0.0 \
        cgg 0.0 cgs 0.0 cgd 0.0 cdd 0.0]
    foreach wPair $pairs(w) {
        foreach lPair $pairs(l) {
            foreach vdsPair $pairs(vds) {
                foreach vsbPair $pairs(vsb) {
                    lassign $wPair w wWeight
                    lassign $lPair l lWeight
                    lassign $vdsPair vds vdsWeight
                    lassign $vsbPair vsb vsbWeight
                    set weight [expr {$wWeight * $lWeight * $vdsWeight * $vsbWeight}]
                    set key [Key $w $l $vds $vsb]
                    if {![dict exists $table curves $key]} {
                        error "no curve at W $w um, L $l um, VDS $vds V, VSB $vsb V in $path"
                    }
                    set values [OnCurve $table $key $mode $target]
                    foreach name {logid loggm loggds loggmb} {
                        dict set values $name [expr {[dict get $values $name] - log($w)}]
                    }
                    foreach name {cgg cgs cgd cdd} {
                        dict set values $name [expr {[dict get $values $name] / $w}]
                    }
                    dict for {name value} $values {
                        dict set sums $name [expr {[dict get $sums $name] + $weight * $value}]
                    }
                }
            }
        }
    }

    # Scale back from per um to the asked W
    set width [dict get $options -w]
    foreach name {logid loggm loggds loggmb} {
        dict set sums $name [expr {[dict get $sums $name] + log($width)}]
    }
    foreach name {cgg cgs cgd cdd} {
        dict set sums $name [expr {[dict get $sums $name] * $width}]
    }
    dict with sums {
        switch -- $column {
            W {return $width}
            L {return [dict get $options -l]}
            VDS {return [dict get $options -vds]}
            VSB {return [dict get $options -vsb]}
            VGS {return $vgs}
            ID {return [expr {exp($logid)}]}
            gm {return [expr {exp($loggm)}]}
            gds {return [expr {exp($loggds)}]}
            gm/ID {return [expr {exp($loggm - $logid)}]}
            ID/W {return [expr {exp($logid) / $width}]}
            gm/gds {return [expr {exp($loggm - $loggds)}]}
            VTH {return $vth}
            VDSAT {return $vdsat}
            gmb {return [expr {exp($loggmb)}]}
            cgg {return $cgg}
            cgs {return $cgs}
            cgd {return $cgd}
            cdd {return $cdd}
        }
    }
}
