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
            peaking_1n_db peaking_10n_db noise_1n_uv}
        swing {swing_v}
    }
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

# Write the bench around the slice, with INT held by VINT or left free
proc drs::check::circuit {corner root held} {
    set temperature [drs::tables::temperature $corner]
    set lines [list \
        ".lib [drs::ngspice::library] $corner" \
        ".temp $temperature" \
        ".include [file join $root cells bgmi_pixel.spice]" \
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

# Integrate the charge noise over the window at 1 nA and refer it to INT
proc drs::check::noise {} {
    variable window
    set weight "(sin(pi * frequency * $window) / (pi * frequency))^2"
    set lines {
        "* Noise at 1 nA"
        "alter idet dc = 1n"
    }

    # Integrate S(f) |H(f)|^2 by trapezoids in three parts. The lin part
    # takes 40 points in each 20 kHz lobe of the weight. Above 1 MHz the
    # lobes are far narrower than the log step, so sin^2 is taken as 1/2.
    set parts [list \
        "dec 50 1 1k" $weight \
        "lin 2001 1k 1meg" $weight \
        "dec 50 1meg 100meg" "0.5 / (pi * frequency)^2"]
    set index 0
    foreach {sweep weight} $parts {
        incr index
        lappend lines "noise v(isense) idet $sweep" \
            "setplot previous" \
            "let n = length(frequency)" \
            "let y = onoise_spectrum^2 * $weight" \
            "let part = mean((frequency\[1,n-1\] - frequency\[0,n-2\]) * (y\[1,n-1\] + y\[0,n-2\]) / 2) * (n - 1)" \
            "set part$index = \"\$&part\""
    }

    # Take CINT as the whole capacitance of INT from its admittance at
    # 100 kHz, with VINT driving INT and the detector's ac turned off. It
    # holds the MIM, the junctions and the follower's gate.
    lappend lines \
        "alter idet acmag = 0" \
        "alter vint acmag = 1" \
        "ac lin 1 100k 100k" \
        "let cint = -imag(i(vint)) / (2 * pi * 100k)" \
        "let charge = sqrt(\$part1 + \$part2 + \$part3)" \
        "let vnoise = charge / cint * 1e6" \
        "let cint = cint * 1e12" \
        {echo "cint_pf = $&cint"} \
        {echo "noise_1n_uv = $&vnoise"}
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
        [resistance] [flatness] [peaking] [noise]] \n\n]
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
    set base [rootOption $args "simulate corner folder"]

    set result [dict create]
    set margins [dict create]
    dict for {deck text} [decks $corner -root $base] {
        set values [drs::ngspice::run $text -dir $folder -name $deck]
        set names [dict get $expected $deck]
        if {$deck eq "held"} {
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
    }
    dict set result margins $margins
    return $result
}
