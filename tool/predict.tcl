# Predicted figures

namespace eval drs::predict {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19

    # Keys that the check compares, with their units and how they are named
    variable figures {
        mirror_gain {1 "mirror gain"}
        rin_kohm {kohm "input resistance at 10 nA"}
        bias_err_mv {mV "bias error at 10 nA, no mismatch"}
        iflat_pct {% "iflat at 10 nA"}
        swing_v {V "swing at 10 nA"}
        peaking_1n_db {dB "loop peaking at 1 nA"}
        peaking_10n_db {dB "loop peaking at 10 nA"}
        noise_1n_uv {uV "noise on CINT at 1 nA, without reset"}
        aout_v {V "AOUT at 10 nA"}
        din_v {V "DIN at 10 nA"}
        vz_v {V "VZ at 10 nA"}
    }
}

# Take a sized device's W, L and series count
proc drs::predict::Size {sizes name} {
    foreach group {devices rowhalf} {
        if {[dict exists $sizes $group $name]} {
            set size [dict get $sizes $group $name]
            set nf [expr {[dict exists $size nf] ? [dict get $size nf] : 1}]
            set series [expr {[dict exists $size series] ? [dict get $size series] : 1}]
            return [list [expr {[dict get $size w] / $nf}] [dict get $size l] $series $nf \
                [dict get $size kind]]
        }
    }
    error "predict: no device $name in the sizes"
}

# Bias a device, or a stack of N equal devices taken as one device of the
# stack's L at N times the current, whose gds is a 1/N^2 share
proc drs::predict::Device {tables sizes name current vds vsb} {
    lassign [Size $sizes $name] w l series nf kind
    set table [dict get $tables $kind]
    set bias [drs::size::atCurrent $table $w $l $vds $vsb [expr {$current * $series / $nf}]]
    dict set bias gm [expr {[dict get $bias gm] * $nf / $series}]
    dict set bias gds [expr {[dict get $bias gds] * $nf / $series ** 2}]
    dict set bias ID $current
    return $bias
}

# Give every predicted figure of one corner
proc drs::predict::figures {targets sizes tables corner {avt {}}} {
    set operating [dict get $targets operating]
    set bias [dict get $targets bias]
    set vcom [dict get $operating vcom]
    set temperature [drs::tables::temperature $corner]
    set window [expr {[dict get $operating window_us] * 1e-6}]
    # The detector's shunt adds its own current to the source's at VCOM
    set shunt [expr {([dict get $operating vdet] - $vcom) / ([dict get $operating rdet_gohm] * 1e9)}]
    set imax [expr {[dict get $bias imax_na] * 1e-9 + $shunt}]
    set imin [expr {[dict get $bias imin_na] * 1e-9 + $shunt}]
    set ima1 [expr {[dict get $bias ima1_na] * 1e-9}]
    set ifold [expr {[dict get $bias ifold_na] * 1e-9}]
    set icas [expr {[dict get $bias icas_na] * 1e-9}]

    # Mirror gate and injection device at each current
    foreach current [list $imin $imax] tag {1n 10n} {
        set mirror($tag) [Device $tables $sizes MN1 $current 0.3 0]
        set din($tag) [dict get $mirror($tag) VGS]
        set mi($tag) [Device $tables $sizes MI $current [expr {$vcom - $din($tag)}] 0]
    }
    set aout [expr {$vcom - [dict get $mi(10n) VGS]}]

    # VZ sits a VGS of MA1 below VCOM, with MA1's body on VSS. The tables
    # end at VSB = 0.4 V, so MA1 is taken there when VZ lies higher.
    set vz 0.4
    for {set round 0} {$round < 8} {incr round} {
        set ma1 [Device $tables $sizes MA1 $ima1 0.4 [expr {min($vz, 0.4)}]]
        set vz [expr {$vcom - [dict get $ma1 VGS]}]
    }

    # Folded cascode gain and the input resistance it gives
    set ma2 [Device $tables $sizes MA2 $ifold 0.2 0]
    set ma3 [Device $tables $sizes MA3 $icas 0.3 0]
    set ma4 [Device $tables $sizes MA4 $icas 0.3 0.15]
    set ma5 [Device $tables $sizes MA5 $icas 0.15 0]
    set gain [drs::equations::foldedCascodeGain [dict get $ma1 gm] [dict get $ma1 gds] \
        [dict get $ma2 gds] [dict get $ma3 gm] [dict get $ma3 gds] [dict get $ma4 gm] \
        [dict get $ma4 gds] [dict get $ma5 gds]]
    set rin [drs::equations::inputResistance [dict get $mi(10n) gm] [dict get $mi(10n) gds] $gain]

    # Mirror output resistance from the cascode and the stack below it
    set mn4 [Device $tables $sizes MN4 $imax 0.3 0.2]
    set mn2 $mirror(10n)
    set rout [drs::equations::mirrorOutputResistance [dict get $mn4 gm] [dict get $mn4 gds] \
        [dict get $mn2 gds]]
    set iflat [drs::equations::iflat $imax $rout 0.5]

    # Integrator and swing
    lassign [Size $sizes CINT] cintW cintL
    lassign [drs::equations::mimDensities cap_mim_m3_1 $corner] area perimeter
    set cint [drs::equations::mimCapacitance $cintW $cintL $area $perimeter]
    set swing [drs::equations::swing $imax $window $cint]

    # Loop at both currents, with the detector and MI's gate on IN
    lassign [Size $sizes CC] ccW ccL
    lassign [drs::equations::mimDensities cap_mim_m3_2 $corner] area perimeter
    set cc [drs::equations::mimCapacitance $ccW $ccL $area $perimeter]
    # Loop at both currents. IN carries the detector, MA1's gate and MI's
    # gate to source; DIN carries the gates of both mirror stacks.
    set cdet [expr {[dict get $operating cdet_pf] * 1e-12}]
    lassign [Size $sizes MN1] - - series
    foreach tag {1n 10n} {
        set cin [expr {$cdet + [dict get $ma1 cgg] + [dict get $mi($tag) cgs]}]
        set loop($tag) [drs::equations::loop [dict get $ma1 gm] $cc [dict get $mi($tag) gm] $cin]
        set cdin [expr {2 * $series * [dict get $mirror($tag) cgg]}]
        set peaking($tag) [Peaking [expr {[dict get $mi($tag) gm] / $cin}] \
            [expr {[dict get $ma1 gm] / $cc}] [expr {[dict get $mirror($tag) gm] / $cdin}]]
    }

    # Noise of both mirror sides at 1 nA over the window, white only
    set gamma [expr {[dict get $mirror(1n) gm/ID] > 15 ? 0.5 * [NFactor $mirror(1n) $temperature] : 2.0 / 3}]
    set density [expr {2 * [drs::equations::drainThermalNoise [dict get $mirror(1n) gm] $gamma $temperature]}]
    set charge [drs::equations::windowIntegral [list apply {{value frequency} {return $value}} $density] \
        $window 1 1e8]
    set noise [expr {sqrt($charge) / $cint}]

    # Input-referred noise of MA1 and MI through the detector's shunt, thesis (3.1) to (3.5)
    set rdet [expr {[dict get $operating rdet_gohm] * 1e9}]
    set input [drs::equations::inputReferredNoise \
        [expr {sqrt([drs::equations::gateNoise [dict get $ma1 gm] $temperature])}] \
        [expr {sqrt([drs::equations::gateNoise [dict get $mi(1n) gm] $temperature])}] $rdet]
    set inputCharge [drs::equations::windowIntegral [list apply {{value frequency} {return $value}} $input] \
        $window 1 1e8]
    set inputNoise [expr {sqrt($inputCharge) / $cint}]
    set reset [drs::equations::resetNoise $cint $temperature]
    set budget [drs::equations::noiseBudget [dict create mirror $noise input $inputNoise reset $reset]]
    set floor [dict get $budget total]

    # Offset at IN, each device's threshold spread weighed by its gm over
    # MA1's. VBP moves MA2 and MFX alike, so MDBP carries the difference.
    set fpn {}
    set offset {}
    if {[dict exists $avt nfet_01v8_lvt avt_mv_um] && [dict exists $avt pfet_01v8_lvt avt_mv_um]} {
        set fold [expr {[dict get $ma2 gm] / [dict get $ma1 gm]}]
        set sink [expr {[dict get $ma5 gm] / [dict get $ma1 gm]}]
        set follower [dict get $bias mfx_weight]
        set terms {}
        foreach {name weight} [list MA1 1.0 MREP 1.0 MA2 $fold MA5 $sink MFX $follower \
                MDBP [expr {$fold - $follower}] MFP $sink] {
            lassign [Size $sizes $name] w l series nf kind
            set coefficient [expr {[dict get $avt $kind avt_mv_um] / 1000.0}]
            lappend terms [list [drs::equations::pelgromSigma $coefficient [expr {$w * $nf}] \
                [expr {$l * $series}]] $weight]
        }
        set offset [drs::equations::offsetSigma $terms]
    }

    # Pixel FPN of the mirror from the measured threshold spread
    if {[dict exists $avt nfet_01v8_lvt avt_mv_um]} {
        lassign [Size $sizes MN1] w l series
        set fpn [expr {100 * [drs::equations::mirrorMismatch [dict get $mirror(10n) gm/ID] \
            [expr {[dict get $avt nfet_01v8_lvt avt_mv_um] / 1000.0}] $w $l $series]}]
    }

    set result [dict create mirror_gain [drs::equations::mirrorGain 1 1 0 1.3 $temperature] \
        rin_kohm [expr {$rin / 1e3}] bias_err_mv 0.0 iflat_pct $iflat swing_v $swing \
        peaking_1n_db $peaking(1n) peaking_10n_db $peaking(10n) \
        noise_1n_uv [expr {1e6 * $noise}] aout_v $aout din_v $din(10n) vz_v $vz \
        extra [dict create gain $gain cint_pf [expr {$cint * 1e12}] cc_pf [expr {$cc * 1e12}] \
            reset_uv [expr {1e6 * $reset}] input_noise_uv [expr {1e6 * $inputNoise}] \
            noise_floor_1n_uv [expr {1e6 * $floor}] dr_db [drs::equations::dynamicRange $swing $floor] \
            loop_only_peaking_1n_db [dict get $loop(1n) peaking_db] pm_1n_deg [dict get $loop(1n) pm_deg] pm_10n_deg [dict get $loop(10n) pm_deg] \
            mi_vdsat_10n [dict get $mi(10n) VDSAT] mi_margin_10n \
            [expr {$vcom - $din(10n) - [dict get $mi(10n) VDSAT]}]]]
    if {$fpn ne ""} {
        dict set result extra mirror_fpn_pct $fpn
    }
    if {$offset ne ""} {
        dict set result extra offset_sigma_mv [expr {1000 * $offset}]
        dict set result extra bias_err_3sigma_mv [expr {1000 * [drs::equations::biasError $offset 3]}]
    }
    return $result
}

# Take the slope factor from gm/ID in weak inversion
proc drs::predict::NFactor {bias temperature} {
    set thermal [drs::equations::thermalVoltage $temperature]
    expr {max(1.0, 1.0 / ([dict get $bias gm/ID] * $thermal))}
}

# Lay out predicted against simulated figures, with the error of each
proc drs::predict::table {predicted simulated} {
    variable figures
    set lines [list [format "%-36s %12s %12s %9s" figure predicted simulated error]]
    dict for {key facts} $figures {
        lassign $facts unit name
        foreach side {predicted simulated} {
            if {![dict exists [set $side] $key]} {
                error "check: no $side figure $key"
            }
        }
        set first [dict get $predicted $key]
        set second [dict get $simulated $key]
        set error [Error $first $second]
        lappend lines [format "%-36s %12.4g %12.4g %9s" "$name ($unit)" $first $second $error]
    }

    # Print the margins that the decks read, the smallest first
    set margins [dict get $simulated margins]
    set order [lsort -real -stride 2 -index 1 $margins]
    lappend lines "saturation margins VDS - VDSAT (V), simulated, smallest first:"
    foreach {device margin} $order {
        lappend lines [format "  %-8s %8.3f" $device $margin]
    }
    dict for {key value} [dict get $predicted extra] {
        lappend lines [format "predicted %s %.4g" $key $value]
    }
    return $lines
}

# Give the error of a prediction in percent, or the difference where the simulated figure is near zero
proc drs::predict::Error {predicted simulated} {
    if {abs($simulated) < 1e-9} {
        return [format "%+.3g abs" [expr {$predicted - $simulated}]]
    }
    format "%+.1f %%" [expr {100.0 * ($predicted / $simulated - 1.0)}]
}

# Peaking of the mirror output. The loop gives the current through MI as
# wp (s + wu) / (s^2 + wp s + wp wu), whose zero at wu = gm(MA1)/CC the
# loop's own damping leaves out, and the pole at DIN, wd = gm/C(DIN),
# filters it on its way to INT. All in rad/s.
proc drs::predict::Peaking {wp wu wd} {
    foreach value [list $wp $wu $wd] {
        if {![string is double -strict $value] || $value <= 0} {
            error "peaking: \"$value\" is not a positive frequency"
        }
    }
    set low [expr {1e-3 * min($wp, $wu, $wd)}]
    set high [expr {1e3 * max($wp, $wu, $wd)}]
    set points [expr {int(ceil(400 * log10($high / $low)))}]
    set peak 1.0
    for {set index 0} {$index <= $points} {incr index} {
        set w [expr {$low * 10 ** ($index / 400.0)}]
        set numerator [expr {$wp * hypot($w, $wu)}]
        set denominator [expr {hypot($wp * $wu - $w ** 2, $wp * $w) * hypot(1.0, $w / $wd)}]
        set peak [expr {max($peak, $numerator / $denominator)}]
    }
    expr {20 * log10($peak)}
}
