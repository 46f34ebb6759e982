# Sizing from targets

namespace eval drs::size {
    variable grid 0.005
    variable groups {devices rowhalf}

    # Keys of each rule besides kind, those in the second list optional
    variable rules {
        fixed {{w l} {nf series}}
        offset {{sigma_mv} {w l lmax wstep nf}}
        replica {{of nf} {}}
    }

    # Threshold spread is measured on these, W x L in um
    variable pelgromSizes {{1 1} {2 4}}
    variable pelgromKinds {nfet_01v8_lvt pfet_01v8_lvt}
}

# Round up to a step, on the kit's grid
proc drs::size::RoundUp {value step} {
    variable grid
    set steps [expr {int(ceil($value / $step - 1e-9))}]
    expr {round($steps * $step / $grid) * $grid}
}

proc drs::size::Snap {value} {
    variable grid
    expr {round($value / $grid) * $grid}
}

# Read a targets file in a safe interpreter, naming the failing line
proc drs::size::load {path} {
    variable rules
    variable groups
    set targets [sizes::EvalFile $path targets]

    # Check the groups, the operating values and every device's rule
    foreach key {operating pelgrom devices rowhalf} {
        if {[catch {dict exists $targets $key} present] || !$present} {
            error "$path: targets has no $key"
        }
    }
    foreach key {seed count corner} {
        if {![dict exists $targets pelgrom $key]} {
            error "$path: pelgrom has no $key"
        }
    }
    dict for {key value} [dict get $targets operating] {
        if {![string is double -strict $value]} {
            error "$path: operating $key \"$value\" is not a number"
        }
    }
    foreach group $groups {
        dict for {name device} [dict get $targets $group] {
            if {[catch {dict size $device}] || ![dict exists $device kind]} {
                error "$path: device $name has no kind"
            }
            set rule fixed
            if {[dict exists $device rule]} {
                set rule [dict get $device rule]
            }
            if {![dict exists $rules $rule]} {
                error "$path: device $name has rule \"$rule\" (use [join [dict keys $rules] {, }])"
            }
            lassign [dict get $rules $rule] required optional
            foreach key $required {
                if {![dict exists $device $key]} {
                    error "$path: device $name of rule $rule has no $key"
                }
            }
            foreach key [dict keys $device] {
                if {$key ni [list kind rule {*}$required {*}$optional]} {
                    error "$path: device $name of rule $rule has unknown key $key"
                }
            }
            dict for {key value} $device {
                if {$key in {kind rule of}} {
                    continue
                }
                if {![string is double -strict $value] || $value <= 0} {
                    error "$path: device $name has $key \"$value\", not a positive number"
                }
            }
            if {$rule eq "offset" && [dict exists $device w] == [dict exists $device l]} {
                error "$path: device $name of rule offset needs either w (with lmax) or l (with wstep)"
            }
            if {$rule eq "offset" && [dict exists $device w] && ![dict exists $device lmax]} {
                error "$path: device $name of rule offset with w has no lmax"
            }
            if {$rule eq "offset" && [dict exists $device l] && ![dict exists $device wstep]} {
                error "$path: device $name of rule offset with l has no wstep"
            }
        }
    }
    return $targets
}

# Measure the threshold spread of single devices on the kit's mismatch models
proc drs::size::pelgrom {corner seed count folder} {
    variable pelgromSizes
    variable pelgromKinds
    if {![string is integer -strict $count] || $count < 10} {
        error "pelgrom: count \"$count\" must be an integer of at least 10"
    }
    set netlist [list ".option seed=$seed" ".lib [drs::ngspice::library] ${corner}_mm" \
        ".temp [drs::tables::temperature $corner]" "vgn gn 0 0.5" "vdn dn 0 0.6" \
        "vgp 0 gp 0.5" "vdp 0 dp 0.6"]
    set control {op}
    foreach kind $pelgromKinds {
        lassign [expr {[string index $kind 0] eq "p" ? "gp dp" : "gn dn"}] g d
        foreach size $pelgromSizes {
            lassign $size w l
            for {set index 0} {$index < $count} {incr index} {
                set name [Tag $kind $w $l $index]
                lappend netlist "x$name $d $g 0 0 sky130_fd_pr__$kind w=$w l=$l"
                lappend control "let vth_$name = @m.x$name.msky130_fd_pr__$kind\[vth\]" "print vth_$name"
            }
        }
    }
    set values [drs::ngspice::run [drs::ngspice::deck "threshold spread, sky130 ${corner}_mm, seed $seed" \
        [join $netlist \n] [join $control \n]] -dir $folder -name pelgrom]

    # Fit A_VT of each kind from the sigma at each size
    set result [dict create]
    foreach kind $pelgromKinds {
        set fits {}
        foreach size $pelgromSizes {
            lassign $size w l
            set samples {}
            for {set index 0} {$index < $count} {incr index} {
                set key vth_[string tolower [Tag $kind $w $l $index]]
                if {![dict exists $values $key]} {
                    error "pelgrom: ngspice printed no $key"
                }
                lappend samples [dict get $values $key]
            }
            set sigma [Sigma $samples]
            dict set result $kind sigma_mv_${w}x$l [expr {1000 * $sigma}]
            lappend fits [expr {1000 * $sigma * sqrt($w * $l)}]
        }
        dict set result $kind avt_mv_um [expr {([tcl::mathop::+ {*}$fits]) / [llength $fits]}]
    }
    return $result
}

proc drs::size::Tag {kind w l index} {
    return [string map {. p} "[string index $kind 0]w${w}l${l}_$index"]
}

# Give the sample standard deviation
proc drs::size::Sigma {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "sigma of $count samples"
    }
    set mean [expr {[tcl::mathop::+ {*}$samples] / double($count)}]
    set sum 0.0
    foreach value $samples {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# Find the bias of a device at a drain current by bisection on VGS
proc drs::size::atCurrent {table w l vds vsb current} {
    set low [lindex [dict get $table vgs] 0]
    set high [lindex [dict get $table vgs] end]
    set query [list -w $w -l $l -vds $vds -vsb $vsb]
    set lowId [drs::tables::lookup $table ID {*}$query -vgs $low]
    set highId [drs::tables::lookup $table ID {*}$query -vgs $high]
    if {$current < $lowId || $current > $highId} {
        error [format "ID %.4g A is outside %.4g A to %.4g A of %s at W %g um, L %g um" \
            $current $lowId $highId [dict get $table device] $w $l]
    }
    for {set step 0} {$step < 50} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[drs::tables::lookup $table ID {*}$query -vgs $middle] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set vgs [expr {0.5 * ($low + $high)}]
    set result [dict create VGS $vgs]
    foreach column {ID gm gds gm/ID VTH VDSAT cgg cgs} {
        dict set result $column [drs::tables::lookup $table $column {*}$query -vgs $vgs]
    }
    return $result
}

# Size every device of both groups; return the sizes and the notes on each rule
proc drs::size::size {targets tables avt} {
    variable groups
    set sizes [dict create]
    set notes {}
    foreach group $groups {
        dict for {name device} [dict get $targets $group] {
            set rule [expr {[dict exists $device rule] ? [dict get $device rule] : "fixed"}]
            if {$rule eq "replica"} {
                continue
            }
            lassign [Rule $name $device $rule $targets $tables $avt] size note
            dict set sizes $group $name $size
            if {$note ne ""} {
                lappend notes "$name: $note"
            }
        }

        # Copy the replicas last, from a device already sized
        dict for {name device} [dict get $targets $group] {
            if {[dict exists $device rule] && [dict get $device rule] eq "replica"} {
                set of [dict get $device of]
                set source {}
                foreach other $groups {
                    if {[dict exists $sizes $other $of]} {
                        set source [dict get $sizes $other $of]
                    }
                }
                if {$source eq ""} {
                    error "device $name is a replica of $of, which no group holds"
                }
                set nf [dict get $device nf]
                dict set sizes $group $name [dict create kind [dict get $device kind] \
                    w [Snap [expr {$nf * [dict get $source w]}]] l [dict get $source l] \
                    nf $nf series 1]
                lappend notes "$name: replica of $of, $nf fingers of its W"
            }
        }
    }
    foreach key {vcom vrst window_us ibias_na} {
        if {![dict exists $targets operating $key]} {
            error "targets: operating has no $key"
        }
        dict set sizes operating $key [dict get $targets operating $key]
    }
    list $sizes $notes
}

# Apply one rule to one device
proc drs::size::Rule {name device rule targets tables avt} {
    set kind [dict get $device kind]
    set nf [expr {[dict exists $device nf] ? [dict get $device nf] : 1}]
    switch -- $rule {
        fixed {
            set size [dict create kind $kind]
            foreach key {w l} {
                dict set size $key [Snap [dict get $device $key]]
            }
            if {![string match cap_* $kind]} {
                dict set size nf $nf
                dict set size series [expr {[dict exists $device series] ? [dict get $device series] : 1}]
            }
            return [list $size ""]
        }
        offset {
            set coefficient [Avt $avt $kind $name]
            set sigma [expr {[dict get $device sigma_mv] / 1000.0}]
            set area [expr {($coefficient / $sigma) ** 2}]

            # Take a narrow device as a stack of the longest L, a set L as a wider device
            if {[dict exists $device w]} {
                set w [dict get $device w]
                set lmax [dict get $device lmax]
                set total [expr {$area / $w}]
                set series [expr {max(1, int(ceil($total / $lmax - 1e-9)))}]
                set size [dict create kind $kind w [Snap $w] l [Snap $lmax] nf $nf series $series]
                set note [format "offset %.3g mV needs %.3g um2, %d x %g um at W %g um" \
                    [dict get $device sigma_mv] [expr {$area}] $series $lmax $w]
            } else {
                set l [dict get $device l]
                set w [RoundUp [expr {$area / $l}] [dict get $device wstep]]
                set size [dict create kind $kind w $w l [Snap $l] nf $nf series 1]
                set note [format "offset %.3g mV needs %.3g um2, W %.4g um rounded up to %g um" \
                    [dict get $device sigma_mv] $area [expr {$area / $l}] $w]
            }
            return [list $size $note]
        }
    }
}

proc drs::size::Avt {avt kind name} {
    if {![dict exists $avt $kind avt_mv_um]} {
        error "device $name: no threshold spread measured for $kind"
    }
    expr {[dict get $avt $kind avt_mv_um] / 1000.0}
}

# Write a sizes file in the form that the netlists' check and the layouts read
proc drs::size::write {sizes path command} {
    set lines [list "# BGMI sizes" "#" "# Generated by: $command" \
        "# Edit the targets and run the command again, never this file." "#" \
        "# The group devices holds the pixel and rowhalf the row half. Widths and" \
        "# lengths are in um, capacitor sides in um, voltages in V, the window in" \
        "# us and the row's reference current in nA. A device with series N is" \
        "# drawn and netlisted as N equal devices in series, each of the given W" \
        "# and L." "" "set sizes \{"]
    foreach group {devices rowhalf} {
        lappend lines "    $group \{"
        dict for {name size} [dict get $sizes $group] {
            set fields [list kind [format %-15s [dict get $size kind]]]
            foreach key {w l nf series} {
                if {[dict exists $size $key]} {
                    lappend fields $key [format %-4s [Number [dict get $size $key]]]
                }
            }
            lappend lines [string trimright [format "        %-6s \{%s\}" $name [string trimright [join $fields]]]]
        }
        lappend lines "    \}"
    }
    lappend lines "    operating \{"
    dict for {key value} [dict get $sizes operating] {
        lappend lines "        $key $value"
    }
    lappend lines "    \}" "\}"
    file mkdir [file dirname $path]
    set channel [open $path.partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.partial $path
}

proc drs::size::Number {value} {
    set text [format %.3f $value]
    regsub {\.?0+$} $text {} text
    return $text
}

# Compare two sizes dicts on the kit's grid; list every difference
proc drs::size::compare {written committed} {
    variable groups
    set differences {}
    foreach group $groups {
        set ours [dict get $written $group]
        set theirs [expr {[dict exists $committed $group] ? [dict get $committed $group] : {}}]
        foreach name [lsort -unique [list {*}[dict keys $ours] {*}[dict keys $theirs]]] {
            if {![dict exists $theirs $name]} {
                lappend differences "$group $name: sized, not in the committed file"
                continue
            }
            if {![dict exists $ours $name]} {
                lappend differences "$group $name: in the committed file, not sized"
                continue
            }
            set a [dict get $ours $name]
            set b [dict get $theirs $name]
            foreach key [lsort -unique [list {*}[dict keys $a] {*}[dict keys $b]]] {
                set first [expr {[dict exists $a $key] ? [dict get $a $key] : "none"}]
                set second [expr {[dict exists $b $key] ? [dict get $b $key] : "none"}]
                if {[string is double -strict $first] && [string is double -strict $second]} {
                    if {[Snap $first] != [Snap $second]} {
                        lappend differences "$group $name $key: sized $first, committed $second"
                    }
                } elseif {$first ne $second} {
                    lappend differences "$group $name $key: sized $first, committed $second"
                }
            }
        }
    }
    set operating [dict get $written operating]
    foreach key [lsort -unique [list {*}[dict keys $operating] {*}[dict keys [dict get $committed operating]]]] {
        set first [expr {[dict exists $operating $key] ? [dict get $operating $key] : "none"}]
        set second [expr {[dict exists $committed operating $key] ? [dict get $committed operating $key] : "none"}]
        if {$first ne "none" && $second ne "none" && $first == $second} {
            continue
        }
        if {$first ne $second} {
            lappend differences "operating $key: sized $first, committed $second"
        }
    }
    return $differences
}
