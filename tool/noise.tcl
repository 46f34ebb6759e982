# Noise budget from .noise spectra

namespace eval drs::noise {
    variable window 50e-6
    variable fmin 1.0
    variable fmax 1e8

    # Groups of the pixel's devices by the pixel's own net names: a device
    # belongs to the first group that names its gate (g) or one of its
    # channel nets (ds). Devices of the row half take the group rowhalf.
    variable groups {
        injection {g aout}
        mirror_in {ds {x1 s1a s1b s1c}}
        mirror_out {ds {x2 s2a s2b s2c}}
        amplifier {ds {fold p2 ncas n5 aout}}
        reset {g rstb}
        follower {ds sfs}
    }
}

# Read a table that wrdata wrote with wr_singlescale and wr_vecnames. The
# first column is the frequency; a vector named frequency may repeat it.
proc drs::noise::readSpectra {path {required onoise_spectrum}} {
    if {![file readable $path]} {
        error "noise: no spectra at $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 3} {
        error "noise: $path holds [llength $lines] lines, a header and at least two frequencies are needed"
    }

    # Check the header
    set names [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 1 end]
    if {[lindex [regexp -all -inline {\S+} [lindex $lines 0]] 0] ne "frequency"} {
        error "noise: $path does not start with a frequency column"
    }
    set seen {}
    foreach name $names {
        if {$name ne "frequency" && [dict exists $seen $name]} {
            error "noise: $path names $name twice"
        }
        dict set seen $name 1
    }
    if {![dict exists $seen $required]} {
        error "noise: $path has no $required column"
    }

    # Read the rows, every value a number of 0 or more, frequencies rising
    set frequencies {}
    set columns [dict create]
    set width [expr {[llength $names] + 1}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $width} {
            error "noise: $path line $number has [llength $values] values, the header names $width"
        }
        foreach value $values {
            if {![string is double -strict $value] || $value != $value || $value < 0 || $value == Inf} {
                error "noise: $path line $number holds \"$value\", not a density of 0 or more"
            }
        }
        set f [lindex $values 0]
        if {[llength $frequencies] && $f <= [lindex $frequencies end]} {
            error "noise: $path line $number: frequency $f does not rise"
        }
        lappend frequencies $f
        foreach name $names value [lrange $values 1 end] {
            if {$name ne "frequency"} {
                dict lappend columns $name $value
            }
        }
    }
    dict create frequency $frequencies columns $columns
}

# Weights that take a density sampled at the frequencies to its window
# integral: the power is interpolated in log-log between the samples onto
# the window's grid. A grid point outside the samples fails.
proc drs::noise::weights {frequencies T fmin fmax} {
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    if {$fmin < $first * (1 - 1e-9) || $fmax > $last * (1 + 1e-9)} {
        error "noise: the spectra cover $first Hz to $last Hz, not $fmin Hz to $fmax Hz"
    }
    set logs {}
    foreach f $frequencies {
        lappend logs [expr {log($f)}]
    }

    # Find each grid point's pair of samples and its place between them
    set result {}
    set index 0
    set count [llength $frequencies]
    foreach {f weight} [drs::equations::windowGrid $T $fmin $fmax] {
        set x [expr {log(min(max($f, $first), $last))}]
        while {$index < $count - 2 && $x > [lindex $logs $index+1]} {
            incr index
        }
        while {$index > 0 && $x < [lindex $logs $index]} {
            incr index -1
        }
        set span [expr {[lindex $logs $index+1] - [lindex $logs $index]}]
        set place [expr {min(1.0, max(0.0, ($x - [lindex $logs $index]) / $span))}]
        lappend result $index $place $weight
    }
    return $result
}

# Window integral of a density (unit/sqrt(Hz)), in unit^2 s^2
proc drs::noise::integrate {densities weights} {
    set total 0.0
    foreach {index place weight} $weights {
        set low [expr {[lindex $densities $index] ** 2}]
        set high [expr {[lindex $densities $index+1] ** 2}]
        if {$low > 0 && $high > 0} {
            set power [expr {exp((1 - $place) * log($low) + $place * log($high))}]
        } else {
            set power [expr {(1 - $place) * $low + $place * $high}]
        }
        set total [expr {$total + $power * $weight}]
    }
    return $total
}

# Noise on CINT (V rms) of every device's column of the spectra and of the
# total, as a dict of name to volts with the total under onoise_spectrum
proc drs::noise::onCint {spectra cint {T {}}} {
    variable window
    variable fmin
    variable fmax
    if {$T eq ""} {
        set T $window
    }
    if {![string is double -strict $cint] || $cint <= 0} {
        error "noise: CINT \"$cint\" is not a capacitance above 0"
    }
    set weights [weights [dict get $spectra frequency] $T $fmin $fmax]
    set result [dict create]
    dict for {name densities} [dict get $spectra columns] {
        if {$name eq "onoise_spectrum" || [regexp {^onoise\.[^.]+(\.[^.]+)*\.m[^.]*$} $name]} {
            dict set result $name [expr {sqrt([integrate $densities $weights]) / $cint}]
        }
    }
    return $result
}

# Take the group of a device from its drain, gate and source nets, given
# in the pixel's own names
proc drs::noise::group {drain gate source} {
    variable groups
    foreach {name rule} $groups {
        lassign $rule terminal nets
        set candidates [expr {$terminal eq "g" ? [list $gate] : [list $drain $source]}]
        foreach net $candidates {
            if {[string tolower $net] in $nets} {
                return $name
            }
        }
    }
    return rowhalf
}

# Map each device of an extracted slice to its group. The extracted nets
# inside the pixel are named xpix_NET and lose that prefix here; the
# pixel's ports carry the same names in the slice.
proc drs::noise::extractedGroups {path} {
    if {![file readable $path]} {
        error "noise: no netlist at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set result [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^(X\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__[np]fet} $line \
                -> device drain gate source]} {
            continue
        }
        set local {}
        foreach net [list $drain $gate $source] {
            regsub -nocase {^xpix_} $net {} net
            lappend local $net
        }
        dict set result [string tolower $device] [group {*}$local]
    }
    if {![dict size $result]} {
        error "noise: $path holds no transistor"
    }
    return $result
}

# Sum the devices' noise into their groups as a root sum of squares. A
# device that the map does not hold, or a group of the pixel that holds
# no device, fails.
proc drs::noise::sumGroups {terms map {required {injection mirror_in mirror_out amplifier reset}}} {
    set sums [dict create]
    dict for {name value} $terms {
        if {$name eq "onoise_spectrum"} {
            continue
        }
        if {![regexp {^onoise\.m\.xdut\.(.+)\.m[^.]*$} $name -> device]} {
            dict set sums bench [expr {[Get $sums bench] + $value ** 2}]
            continue
        }
        if {![dict exists $map $device]} {
            error "noise: device $device of the spectra is not in the netlist"
        }
        set group [dict get $map $device]
        dict set sums $group [expr {[Get $sums $group] + $value ** 2}]
    }
    foreach group $required {
        if {![dict exists $sums $group]} {
            error "noise: no device of the spectra falls in the group $group"
        }
    }
    dict map {group sum} $sums {expr {sqrt($sum)}}
}

# Fail unless the groups' squares add up to the total's square within 1 %,
# or when the total is 0
proc drs::noise::checkTotal {squares total where} {
    set sum [::tcl::mathop::+ 0.0 {*}$squares]
    if {$total <= 0 || abs(sqrt($sum / $total) - 1) > 0.01} {
        error [format "noise: the groups of %s add up to %.4g, the total is %.4g" \
            $where [expr {sqrt($sum)}] [expr {sqrt($total)}]]
    }
}

proc drs::noise::Get {dictionary key} {
    expr {[dict exists $dictionary $key] ? [dict get $dictionary $key] : 0.0}
}

# The figures of the noise bench: the floor at 1 nA with kT/C, the noise at
# 10 nA, DR and SNR over the ramp's swing, and the terms of the floor
proc drs::noise::figures {spectra1n spectra10n map cint swing temperature} {
    set low [onCint $spectra1n $cint]
    set high [onCint $spectra10n $cint]
    set reset [drs::equations::resetNoise $cint $temperature]
    set floor [drs::equations::noiseBudget [dict create pixel [dict get $low onoise_spectrum] reset $reset]]
    set full [drs::equations::noiseBudget [dict create pixel [dict get $high onoise_spectrum] reset $reset]]

    # Check that the devices add up to the total
    set groups [sumGroups $low $map]
    set total [dict get $low onoise_spectrum]
    checkTotal [dict values [dict map {group value} $groups {expr {$value ** 2}}]] [expr {$total ** 2}] \
        "the noise at 1 nA"

    set result [dict create \
        pixel_1n_uv [expr {1e6 * $total}] \
        ktc_uv [expr {1e6 * $reset}] \
        floor_1n_uv [expr {1e6 * [dict get $floor total]}] \
        dr_db [drs::equations::dynamicRange $swing [dict get $floor total]] \
        pixel_10n_uv [expr {1e6 * [dict get $high onoise_spectrum]}] \
        noise_10n_uv [expr {1e6 * [dict get $full total]}] \
        snr_fs_db [drs::equations::dynamicRange $swing [dict get $full total]]]
    dict for {group value} $groups {
        dict set result term_${group}_uv [expr {1e6 * $value}]
    }
    return $result
}

# The detector's shot noise (2 q I) and its shunt's thermal noise (4 k T / R)
# on CINT (V rms), each carried to INT by the transfer's magnitude
proc drs::noise::detector {transfer current shunt temperature cint} {
    variable window
    variable fmin
    variable fmax
    foreach name {current shunt cint} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "noise: detector $name \"$value\" is not a number above 0"
        }
    }
    set kelvin [expr {$temperature + 273.15}]
    set densities [dict create \
        shot [expr {2 * $drs::equations::charge * $current}] \
        shunt [expr {4 * $drs::equations::boltzmann * $kelvin / $shunt}]]
    set weights [weights [dict get $transfer frequency] $window $fmin $fmax]
    set gains [dict get $transfer columns transfer]
    dict map {name density} $densities {
        set column [lmap gain $gains {expr {sqrt($density) * $gain}}]
        expr {sqrt([integrate $column $weights]) / $cint}
    }
}
