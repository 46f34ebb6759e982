# Simulated figures for check

namespace eval drs::check {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Pixel transistors whose VDS - VDSAT is reported. MRS, MSF, MSEL and
    # MSPU are left out because with the pixel out of reset and unselected
    # the first three are off and MSPU is a closed switch, so a saturation
    # margin means nothing for them.
    variable devices {
        MI MA1 MA2A MA2B MA3 MA4 MA5A MA5B
        MN1A MN1B MN1C MN1D MN2A MN2B MN2C MN2D MN3 MN4
    }

    # Node voltages reported at 10 nA
    variable nodes {aout_v xdut.xpix.aout din_v xdut.xpix.din vz_v xdut.vz}

    # Integration window (s) and the reset release that opens it in the
    # transient
    variable window 50e-6
    variable release 1e-6

    # Figures that each deck must print, margins aside
    variable expected {
        held {mirror_gain bias_err_mv aout_v din_v vz_v rin_kohm iflat_pct
            peaking_1n_db peaking_10n_db cint_pf pm_1n_deg pm_10n_deg
            crossover_1n_khz crossover_10n_khz}
        swing {swing_v}
    }

    # Noise groups that the slice must show, and the file of the spectra
    variable terms {mirror_out mirror_in amplifier injection rowhalf}
    variable spectra noise_1n.txt
}

# Find the model and instance path that ngspice gives each device
proc drs::check::instances {root} {
    variable devices
    set path [file join $root cells bgmi_pixel.spice]
    set channel [open $path]
    set text [read $channel]
    close $channel
    set paths [dict create]
    foreach device $devices {
        if {![regexp -line -nocase "^X$device\\s+(?:\\S+\\s+){4}sky130_fd_pr__(\\w+)" $text -> model]} {
            error "check: no device X$device in $path"
        }
        dict set paths $device "m.xdut.xpix.x[string tolower $device].msky130_fd_pr__$model"
    }
    return $paths
}

# Read a whole file
proc drs::check::Read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Map the noise vector of every transistor of the slice to its group. A
# pixel device takes its group from its own nets, a row half device the
# group rowhalf.
proc drs::check::transistors {root} {
    set slice [Read [file join $root cells bgmi_slice.spice]]
    set result [dict create]
    foreach {- instance cell} [regexp -all -inline -line -nocase {^(X\w+)\s.*\s(bgmi_\w+)\s*$} $slice] {
        set text [Read [file join $root cells $cell.spice]]
        set count 0
        foreach {- device drain gate source model} [regexp -all -inline -line -nocase \
                {^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sky130_fd_pr__(\w*fet\w*)\s} $text] {
            set group rowhalf
            if {$cell eq "bgmi_pixel"} {
                set group [drs::noise::group $drain $gate $source]
            }
            set vector [string tolower "onoise.m.xdut.$instance.$device.msky130_fd_pr__$model"]
            dict set result $vector $group
            incr count
        }
        if {!$count} {
            error "check: no transistor in cell $cell"
        }
    }
    if {![dict size $result]} {
        error "check: no cell instance in [file join $root cells bgmi_slice.spice]"
    }
    return $result
}

# Give the pixel with its loop broken at MI's gate: MI's gate on its own
# net GMI, joined to AOUT by the 0 V source VPROBE, and the 0 A source
# IPROBE into AOUT. Both are silent until the loop-gain runs set their ac
# values, so every other run sees the pixel as drawn.
proc drs::check::probedPixel {root} {
    set path [file join $root cells bgmi_pixel.spice]
    set text [Read $path]
    set edits {
        {^(XMI\s+\S+\s+)AOUT(\s)} {\1GMI\2}
        {^(\.ends\s+bgmi_pixel)\s*$} "VPROBE GMI AOUT dc 0 ac 0\nIPROBE 0 AOUT dc 0 ac 0\n\\1"
    }
    foreach {pattern replacement} $edits {
        if {[regsub -line -nocase $pattern $text $replacement text] != 1} {
            error "check: $path does not hold exactly one line that matches $pattern"
        }
    }
    return $text
}

# Write the bench around the slice, with INT held by VINT or left free
proc drs::check::circuit {corner root held} {
    set temperature [drs::tables::temperature $corner]
    set pixel ".include [file join $root cells bgmi_pixel.spice]"
    if {$held} {
        set pixel [probedPixel $root]
    }
    set lines [list \
        ".lib [drs::ngspice::library] $corner" \
        ".temp $temperature" \
        $pixel \
        ".include [file join $root cells bgmi_rowhalf.spice]" \
        ".include [file join $root cells bgmi_slice.spice]" \
        "" \
        "* Supplies and row levels" \
        "VDD VDD 0 1.2" \
        "VSS VSS 0 0" \
        "VCOM VCOM 0 0.8" \
        "VRST VRST 0 0.95" \
        "IBIAS VDD IBIAS 10n" \
        "" \
        "* Detector. VSENSE carries its whole current, shunt included, so the" \
        "* mirror gain is referred to the current that reaches IN." \
        "VDET VDET 0 1.1" \
        "IDET VDET SENSE dc 10n ac 1" \
        "RDET VDET SENSE 1G noisy=0" \
        "CDET VDET SENSE 0.5p" \
        "VSENSE SENSE IN 0" \
        "" \
        "* Pixel unselected" \
        "VSELB SELB 0 1.2" \
        "XDUT IN INT COL SELB RSTB IBIAS VCOM VRST VDD VSS bgmi_slice" \
        "RCOL COL 0 1G" \
        ""]
    if {$held} {
        lappend lines \
            "* Pixel out of reset with INT held, and its current sensed for .noise" \
            "VRSTB RSTB 0 1.2" \
            "VINT INT 0 0.7" \
            "HSENSE ISENSE 0 VINT 1" \
            "" \
            "* Rin comes from a 2 uV step at IN, so Newton must converge far below it" \
            ".option reltol=1e-6 vntol=1e-9 abstol=1e-15"
    } else {
        lappend lines "* Reset from the start, released at the window start" [reset] "" \
            ".option reltol=1e-4 method=gear"
    }
    join $lines \n
}

# Write the reset source, low from the start and high at the release
proc drs::check::reset {} {
    variable release
    format {VRSTB RSTB 0 pwl(0 0 %.6g 0 %.6g 1.2)} [expr {$release - 10e-9}] $release
}

# Read the mirror gain, the bias error and the node voltages at 10 nA
proc drs::check::operating {nodes} {
    set lines {
        "* Operating point at 10 nA"
        "alter idet dc = 10n"
        "op"
        "let gain = -i(vint) / i(vsense)"
        "let bias = abs(v(in) - v(vcom)) * 1000"
        {echo "mirror_gain = $&gain"}
        {echo "bias_err_mv = $&bias"}
    }
    foreach {name node} $nodes {
        lappend lines "let level = v($node)" "echo \"$name = \$&level\""
    }
    join $lines \n
}

# Read VDS - VDSAT of each device at the operating point just run. Both are
# taken as magnitudes, so a pfet reads like an nfet.
proc drs::check::margins {paths} {
    set lines [list "* Saturation margins"]
    foreach {device path} $paths {
        lappend lines "let margin = abs(@$path\[vds\]) - abs(@$path\[vdsat\])" \
            "echo \"margin_[string tolower $device] = \$&margin\""
    }
    join $lines \n
}

# Measure the input resistance from 9.9 nA to 10.1 nA
proc drs::check::resistance {} {
    return {* Input resistance
dc idet 9.9n 10.1n 0.1n
let rin = (v(in)[2] - v(in)[0]) / 0.2n / 1k
echo "rin_kohm = $&rin"}
}

# Compare the integration current at INT = 0.45 V and 0.95 V
proc drs::check::flatness {} {
    return {* Integration current along INT
alter idet dc = 10n
dc vint 0.45 0.95 0.5
let iflat = abs(i(vint)[0] - i(vint)[1]) / abs(i(vint)[1]) * 100
echo "iflat_pct = $&iflat"}
}

# Measure the peaking of the current into VINT over its value at 1 Hz
proc drs::check::peaking {} {
    set lines {}
    foreach current {1n 10n} {
        lappend lines "* Peaking at $current" \
            "alter idet dc = $current" \
            "ac dec 100 1 100meg" \
            "let out = mag(i(vint))" \
            "let peak = db(vecmax(out) / out\[0\])" \
            "echo \"peaking_${current}_db = \$&peak\""
    }
    join $lines \n
}

# Write the output noise at 1 nA and each named vector's share of it, and
# print CINT
proc drs::check::noise {vectors} {
    variable spectra
    set lines [list \
        "* Noise at 1 nA, every device's share with it" \
        "alter idet dc = 1n" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=7" \
        "noise v(isense) idet dec 50 1 100meg 1" \
        "setplot previous" \
        [join [list wrdata $spectra onoise_spectrum {*}$vectors]]]

    # Take CINT as the whole capacitance of INT from its admittance at
    # 100 kHz, with VINT driving INT and the detector's ac turned off. It
    # holds the MIM, the junctions and the follower's gate.
    lappend lines "" \
        "* CINT" \
        "alter idet acmag = 0" \
        "alter vint acmag = 1" \
        "ac lin 1 100k 100k" \
        "let cint = -imag(i(vint)) / (2 * pi * 100k) * 1e12" \
        {echo "cint_pf = $&cint"}
    join $lines \n
}

# Weigh the spectra with the window and refer them to CINT (F): the total,
# each group of the map from vector to group, and kT/C. A vector that the
# map does not hold, a required group without a vector, or groups that do
# not add up to the total fail.
proc drs::check::noiseFigures {path cint temperature map required} {
    variable window
    set spectra [drs::noise::readSpectra $path]
    set weights [drs::noise::weights [dict get $spectra frequency] $window \
        $drs::noise::fmin $drs::noise::fmax]

    # Integrate every column into its group
    set sums [dict create]
    dict for {name densities} [dict get $spectra columns] {
        set charge [drs::noise::integrate $densities $weights]
        if {$name eq "onoise_spectrum"} {
            set total $charge
            continue
        }
        if {![dict exists $map $name]} {
            error "check: $path holds $name, which is in no noise group"
        }
        set group [dict get $map $name]
        set previous [expr {[dict exists $sums $group] ? [dict get $sums $group] : 0.0}]
        dict set sums $group [expr {$previous + $charge}]
    }
    foreach group $required {
        if {![dict exists $sums $group]} {
            error "check: $path holds no vector of the noise group $group"
        }
    }

    # Check that the groups add up to the total
    drs::noise::checkTotal [dict values $sums] $total $path

    set result [dict create noise_1n_uv [expr {1e6 * sqrt($total) / $cint}] \
        ktc_uv [expr {1e6 * [drs::equations::resetNoise $cint $temperature]}]]
    dict for {group charge} $sums {
        dict set result noise_${group}_uv [expr {1e6 * sqrt($charge) / $cint}]
    }
    return $result
}

# Measure the loop gain, broken at MI's gate by probedPixel, with
# Middlebrook's double injection at 1 nA and 10 nA: Tv = -v(AOUT) / v(GMI)
# with VPROBE driving, Ti = (1 - i) / i with IPROBE driving, where i flows
# from AOUT through VPROBE, and T = (Tv Ti - 1) / (Tv + Ti + 2). The phase
# margin is 180 degrees plus T's phase where |T| first falls through 1.
proc drs::check::loop {} {
    set probe v.xdut.xpix.vprobe
    set injector i.xdut.xpix.iprobe
    set lines [list "* Loop gain" "alter idet acmag = 0" "alter vint acmag = 0"]
    foreach current {1n 10n} {
        lappend lines "alter idet dc = $current" \
            "alter @$injector\[acmag\] = 0" \
            "alter @$probe\[acmag\] = 1" \
            "ac dec 50 1 100meg" \
            "let tv = -v(xdut.xpix.aout) / v(xdut.xpix.gmi)" \
            "set voltage = \$curplot" \
            "alter @$probe\[acmag\] = 0" \
            "alter @$injector\[acmag\] = 1" \
            "ac dec 50 1 100meg" \
            "let forward = -i($probe)" \
            "let ti = (1 - forward) / forward" \
            "let loop = ({\$voltage}.tv * ti - 1) / ({\$voltage}.tv + ti + 2)" \
            "let gain = mag(loop)" \
            "let phase = 180 / pi * cph(loop)" \
            "meas ac unity_$current when gain=1 fall=1" \
            "meas ac phase_$current find phase at=unity_$current" \
            "let margin = 180 + phase_$current" \
            "let crossover = unity_$current / 1k" \
            "echo \"pm_${current}_deg = \$&margin\"" \
            "echo \"crossover_${current}_khz = \$&crossover\""
    }
    lappend lines "alter @$injector\[acmag\] = 0"
    join $lines \n
}

# Measure the drop of INT over the window after the release
proc drs::check::swing {} {
    variable window
    variable release
    set stop [expr {$release + $window}]
    set lines [list "* Swing over the window" \
        "tran 0.1u [format %.6g $stop]" \
        "meas tran int_start find v(int) at=[format %.6g $release]" \
        "meas tran int_stop find v(int) at=[format %.6g $stop]" \
        "let swing = int_start - int_stop" \
        {echo "swing_v = $&swing"}]
    join $lines \n
}

# Read the one option, -root, with the project root as its default
proc drs::check::rootOption {arguments usage} {
    variable root
    if {[llength $arguments] == 0} {
        return $root
    }
    if {[llength $arguments] != 2 || [lindex $arguments 0] ne "-root"} {
        error "check: use drs::check::$usage ?-root DIR?"
    }
    return [lindex $arguments 1]
}

# Write the decks of one corner
proc drs::check::decks {corner args} {
    variable nodes
    set base [file normalize [rootOption $args "decks corner"]]

    # Reject an unknown corner before the cells are read
    drs::tables::temperature $corner
    set title "BGMI slice check, $corner"

    set control [join [list [operating $nodes] [margins [instances $base]] \
        [resistance] [flatness] [peaking] [noise [dict keys [transistors $base]]] [loop]] \n\n]
    set decks [dict create]
    dict set decks held [drs::ngspice::deck "$title, INT held" \
        [circuit $corner $base 1] $control]
    dict set decks swing [drs::ngspice::deck "$title, INT free" \
        [circuit $corner $base 0] [swing]]
    return $decks
}

# Take the figures that a deck must give from its printed values
proc drs::check::figures {deck values names} {
    set figures [dict create]
    foreach name $names {
        if {![dict exists $values $name]} {
            error "check: deck $deck gave no $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value]} {
            error "check: deck $deck gave $name = $value, not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# Run every deck of a corner and return the simulated figures
proc drs::check::simulate {corner folder args} {
    variable expected
    variable devices
    variable terms
    variable spectra
    set base [rootOption $args "simulate corner folder"]

    set result [dict create]
    set margins [dict create]
    dict for {deck text} [decks $corner -root $base] {
        set held [expr {$deck eq "held"}]
        set values [drs::ngspice::run $text -dir $folder -name $deck -keep $held]
        set names [dict get $expected $deck]
        if {$held} {
            foreach device $devices {
                lappend names margin_[string tolower $device]
            }
        }

        # Put the margins in a dict of their own
        dict for {name value} [figures $deck $values $names] {
            if {[regexp {^margin_(\w+)$} $name -> device]} {
                dict set margins [string toupper $device] $value
            } else {
                dict set result $name $value
            }
        }

        # Weigh the held deck's spectra, then drop its folder as a good run's
        if {$held} {
            set run $drs::ngspice::folder
            set noise [noiseFigures [file join $run $spectra] [expr {[dict get $result cint_pf] * 1e-12}] \
                [drs::tables::temperature $corner] [transistors $base] $terms]
            set result [dict merge $result $noise]
            file delete -force $run
        }
    }
    dict set result margins $margins
    return $result
}
