# Predicted figures

namespace eval drs::predict {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi 3.14159265358979323846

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
        noise_mirror_out_uv {uV "  mirror output side (MN2, MN4)"}
        noise_mirror_in_uv {uV "  mirror diode side (MN1, MN3)"}
        noise_amplifier_uv {uV "  amplifier (MA1 to MA5)"}
        noise_injection_uv {uV "  injection device MI"}
        noise_rowhalf_uv {uV "  row half"}
        ktc_uv {uV "reset noise kT/C"}
        pm_1n_deg {deg "phase margin at 1 nA"}
        pm_10n_deg {deg "phase margin at 10 nA"}
        crossover_1n_khz {kHz "loop crossover at 1 nA"}
        crossover_10n_khz {kHz "loop crossover at 10 nA"}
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
# stack's L at N times the current, whose gds is a 1/N^2 share. gate is
# the gate capacitance of every finger and device together.
proc drs::predict::Device {tables sizes name current vds vsb} {
    lassign [Size $sizes $name] w l series nf kind
    set table [dict get $tables $kind]
    set bias [drs::size::atCurrent $table $w $l $vds $vsb [expr {$current * $series / $nf}]]
    set gmb [drs::tables::lookup $table gmb -w $w -l $l -vds $vds -vsb $vsb -vgs [dict get $bias VGS]]
    dict set bias gm [expr {[dict get $bias gm] * $nf / $series}]
    dict set bias gmb [expr {$gmb * $nf / $series}]
    dict set bias gds [expr {[dict get $bias gds] * $nf / $series ** 2}]
    dict set bias gate [expr {[dict get $bias cgg] * $nf * $series}]
    dict set bias ID $current
    return $bias
}

# Give every predicted figure of one corner
proc drs::predict::figures {targets sizes tables corner {avt {}}} {
    variable pi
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

    # Take CC at the corner
    lassign [Size $sizes CC] ccW ccL
    lassign [drs::equations::mimDensities cap_mim_m3_2 $corner] area perimeter
    set cc [drs::equations::mimCapacitance $ccW $ccL $area $perimeter]
    # Loop at both currents. IN carries the detector, MA1's gate and MI's
    # gate to source; DIN carries the gates of both mirror stacks.
    set cdet [expr {[dict get $operating cdet_pf] * 1e-12}]
    lassign [Size $sizes MN1] - - series
    foreach tag {1n 10n} {
        set cin($tag) [expr {$cdet + [dict get $ma1 cgg] + [dict get $mi($tag) cgs]}]
        set loop($tag) [drs::equations::loop [dict get $ma1 gm] $cc [dict get $mi($tag) gm] $cin($tag)]
        set cdin($tag) [expr {2 * $series * [dict get $mirror($tag) cgg]}]
        set peaking($tag) [Peaking [expr {[dict get $mi($tag) gm] / $cin($tag)}] \
            [expr {[dict get $ma1 gm] / $cc}] [expr {[dict get $mirror($tag) gm] / $cdin($tag)}]]
    }

    # Bias the row half at its design currents: the VBP branch and the
    # follower's replica carry the fold current, the VBN branch the
    # cascode current
    set vzBody [expr {min($vz, 0.4)}]
    set rowhalf [dict create \
        MREP [Device $tables $sizes MREP $ifold 0.3 $vzBody] \
        MFX [Device $tables $sizes MFX $ifold 0.4 0] \
        MDBP [Device $tables $sizes MDBP $ifold 0.3 0] \
        MFP [Device $tables $sizes MFP $ifold 0.4 0] \
        MDBN [Device $tables $sizes MDBN $icas 0.3 0] \
        MFN [Device $tables $sizes MFN $icas 0.6 0]]

    # Weigh each noise term at 1 nA with the window
    set rdet [expr {[dict get $operating rdet_gohm] * 1e9}]
    set stage [dict create gin [expr {1.0 / $rdet}] cin $cin(1n) gmi [dict get $mi(1n) gm] \
        gm1 [dict get $ma1 gm] gout [expr {[dict get $ma1 gm] / $gain}] cout $cc \
        gdin [dict get $mirror(1n) gm] cdin $cdin(1n)]
    set charges [NoiseCharges $stage [InputNoise $ma1 $ma2 $ma5 $temperature] \
        [RowhalfNoise $ma1 $ma2 $ma5 $rowhalf $temperature] \
        [DrainNoise $mirror(1n) $temperature] [DrainNoise $mi(1n) $temperature] $window]
    set noiseTerms [dict map {term charge} $charges {expr {sqrt($charge) / $cint}}]
    set reset [drs::equations::resetNoise $cint $temperature]
    set noise [dict get [drs::equations::noiseBudget $noiseTerms] total]
    set floor [dict get [drs::equations::noiseBudget [dict create pixel $noise reset $reset]] total]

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

    # Plain GMI input on the same mirror, beside the BGMI's detector bias
    set gmi [Gmi $mirror(10n) [dict get $operating vdet] $vcom $imin $offset \
        [expr {[dict exists $avt nfet_01v8_lvt avt_mv_um] ? [dict get $avt nfet_01v8_lvt avt_mv_um] : ""}] \
        [Size $sizes MN1]]

    set result [dict create mirror_gain [drs::equations::mirrorGain 1 1 0 1.3 $temperature] \
        rin_kohm [expr {$rin / 1e3}] bias_err_mv 0.0 iflat_pct $iflat swing_v $swing \
        peaking_1n_db $peaking(1n) peaking_10n_db $peaking(10n) \
        noise_1n_uv [expr {1e6 * $noise}] ktc_uv [expr {1e6 * $reset}] \
        pm_1n_deg [dict get $loop(1n) pm_deg] pm_10n_deg [dict get $loop(10n) pm_deg] \
        crossover_1n_khz [Crossover $loop(1n)] crossover_10n_khz [Crossover $loop(10n)] \
        aout_v $aout din_v $din(10n) vz_v $vz \
        extra [dict create gain $gain cint_pf [expr {$cint * 1e12}] cc_pf [expr {$cc * 1e12}] \
            cin_pf [expr {$cin(1n) * 1e12}] \
            din_pole_khz [expr {[dict get $mirror(1n) gm] / $cdin(1n) / 2e3 / $pi}] \
            noise_floor_1n_uv [expr {1e6 * $floor}] dr_db [drs::equations::dynamicRange $swing $floor] \
            loop_only_peaking_1n_db [dict get $loop(1n) peaking_db] \
            mi_vdsat_10n [dict get $mi(10n) VDSAT] mi_margin_10n \
            [expr {$vcom - $din(10n) - [dict get $mi(10n) VDSAT]}]]]
    dict for {term value} $noiseTerms {
        dict set result noise_${term}_uv [expr {1e6 * $value}]
    }
    dict set result gmi $gmi
    if {$fpn ne ""} {
        dict set result extra mirror_fpn_pct $fpn
    }
    if {$offset ne ""} {
        dict set result extra offset_sigma_mv [expr {1000 * $offset}]
        dict set result extra bias_err_3sigma_mv [expr {1000 * [drs::equations::biasError $offset 3]}]
    }
    return $result
}

# Give the drain thermal noise (A^2/Hz) of a saturated device at any
# inversion level, from the long-channel charge-sheet model in EKV form. The
# normalized inversion charge at the source, q = 1 / (n UT gm/ID) - 1, sets
# gamma = (1/2 + 2q/3) / (1 + q) of the source transconductance n gm, which
# runs from 2qI in weak inversion to (8/3) kT n gm in strong inversion.
# n is taken as 1 + gmb/gm. A stack comes in as its one long device.
proc drs::predict::DrainNoise {bias temperature} {
    set thermal [drs::equations::thermalVoltage $temperature]
    set slope [expr {1.0 + [dict get $bias gmb] / [dict get $bias gm]}]
    set inversion [expr {max(0.0, 1.0 / ($slope * $thermal * [dict get $bias gm/ID]) - 1.0)}]
    set gamma [expr {(0.5 + 2.0 * $inversion / 3.0) / (1.0 + $inversion)}]
    drs::equations::drainThermalNoise [expr {$slope * [dict get $bias gm]}] $gamma $temperature
}

# Refer the folded cascode's noise to MA1's gate (V^2/Hz): the input
# device, the fold source and the sink. The cascodes add next to nothing.
proc drs::predict::InputNoise {ma1 ma2 ma5 temperature} {
    set sum 0.0
    foreach device [list $ma1 $ma2 $ma5] {
        set sum [expr {$sum + [DrainNoise $device $temperature]}]
    }
    expr {$sum / [dict get $ma1 gm] ** 2}
}

# Refer the row half's noise to MA1's gate. MREP carries exactly MFX's
# current, so both devices' noise moves VZ by i / (gm + gmb) of MREP, and
# MA1 takes VZ with its own gm + gmb. VBP moves MA2 directly and MA1
# through MFX and VZ, in opposite directions, and VBN moves MA5 directly
# and VBP through MFP. The bias lines are diodes with their gate loads as
# single poles. The reference branch, MSINK and the cascode biases are
# left out.
proc drs::predict::RowhalfNoise {ma1 ma2 ma5 rowhalf temperature} {
    foreach name {MREP MFX MDBP MFP MDBN MFN} {
        set device($name) [dict get $rowhalf $name]
        set density($name) [DrainNoise $device($name) $temperature]
    }
    set gm1 [dict get $ma1 gm]
    set source1 [expr {$gm1 + [dict get $ma1 gmb]}]
    set replica [expr {[dict get $device(MREP) gm] + [dict get $device(MREP) gmb]}]
    set follower [expr {$source1 / ($gm1 * $replica)}]
    dict create \
        vz [expr {$follower ** 2 * ($density(MREP) + $density(MFX))}] \
        vbp_density [expr {$density(MDBP) + $density(MFP)}] \
        vbp_weight [expr {([dict get $ma2 gm] - $source1 * [dict get $device(MFX) gm] / $replica) \
            / $gm1}] \
        vbp_conductance [expr {[dict get $device(MDBP) gm] + [dict get $device(MDBP) gds]}] \
        vbp_capacitance [expr {[dict get $device(MDBP) gate] + [dict get $device(MFX) gate] \
            + [dict get $ma2 gate]}] \
        vbn_density [expr {$density(MDBN) + $density(MFN)}] \
        vbn_weight [expr {[dict get $ma5 gm] / $gm1}] \
        vbn_conductance [expr {[dict get $device(MDBN) gm] + [dict get $device(MDBN) gds]}] \
        vbn_capacitance [expr {[dict get $device(MDBN) gate] + [dict get $ma5 gate] \
            + [dict get $device(MFP) gate]}] \
        mfp_gm [dict get $device(MFP) gm]
}

# Integrate each term's current into INT over the window (C^2). The loop
# holds IN on the amplifier's input noise vn, so MI must carry Y(IN) vn,
# with Y(IN) the shunt and the input capacitance. With A = gm1 / (gout +
# s Cout) at AOUT and D = Y + gmi (1 + A), MI's current is vn Y gmi A / D
# for the amplifier and the row half, and in Y / D for MI's own noise,
# which the loop cancels below its bandwidth. Both, and the diode side's
# own noise, reach INT through the pole gm / C(DIN). The output side's
# noise reaches INT unfiltered.
proc drs::predict::NoiseCharges {stage amplifier rowhalf mirror injection window} {
    variable pi
    dict with stage {}
    dict with rowhalf {}
    set charges [dict create mirror_out 0.0 mirror_in 0.0 amplifier 0.0 injection 0.0 rowhalf 0.0]
    foreach {frequency weight} [drs::equations::windowGrid $window 1 1e8] {
        set w [expr {2 * $pi * $frequency}]
        set din [expr {$gdin ** 2 / ($gdin ** 2 + ($w * $cdin) ** 2)}]

        # Take the loop's transfers to MI's current
        set admittance [expr {$gin ** 2 + ($w * $cin) ** 2}]
        set real [expr {$gin * $gout - $w ** 2 * $cin * $cout + $gmi * ($gout + $gm1)}]
        set imaginary [expr {$w * ($gin * $cout + $cin * $gout + $gmi * $cout)}]
        set denominator [expr {$real ** 2 + $imaginary ** 2}]
        set input [expr {$admittance * ($gmi * $gm1) ** 2 / $denominator * $din}]
        set own [expr {$admittance * ($gout ** 2 + ($w * $cout) ** 2) / $denominator * $din}]

        # Refer the row half's bias lines to MA1's gate
        set bpPole [expr {$vbp_conductance ** 2 + ($w * $vbp_capacitance) ** 2}]
        set bnPole [expr {$vbn_conductance ** 2 + ($w * $vbn_capacitance) ** 2}]
        set vbp [expr {$vbp_density * $vbp_weight ** 2 / $bpPole}]
        set through [expr {$vbp_weight * $mfp_gm / $bpPole}]
        set vbn [expr {$vbn_density / $bnPole * (($vbn_weight - $through * $vbp_conductance) ** 2 \
            + ($through * $w * $vbp_capacitance) ** 2)}]

        dict set charges mirror_out [expr {[dict get $charges mirror_out] + $mirror * $weight}]
        dict set charges mirror_in [expr {[dict get $charges mirror_in] + $mirror * $din * $weight}]
        dict set charges amplifier [expr {[dict get $charges amplifier] + $amplifier * $input * $weight}]
        dict set charges injection [expr {[dict get $charges injection] + $injection * $own * $weight}]
        dict set charges rowhalf [expr {[dict get $charges rowhalf] + ($vz + $vbp + $vbn) * $input * $weight}]
    }
    return $charges
}

# Compare a plain GMI input with the BGMI, thesis (2.7) to (2.10) against
# (2.16). The GMI's load is the mirror's diode stack at the full-scale
# current, fitted to a square law at that point, with its source on VSS
# (Vsource = 0, a 1:1 mirror) and the detector's far side on VDET. Its
# detector bias moves with the current and with the load's threshold, the
# BGMI's holds VDET - VCOM with the amplifier's offset sigma.
proc drs::predict::Gmi {load vdet vcom low offset avt size} {
    set current [dict get $load ID]
    set fit [drs::equations::squareLawFit $current [dict get $load gm] [dict get $load VGS]]
    set k [dict get $fit k]
    set vt [dict get $fit vt]
    set high [drs::equations::gmiDetectorBiasFromCurrent $vdet $vt $current $k 0]
    set bottom [drs::equations::gmiDetectorBiasFromCurrent $vdet $vt $low $k 0]
    set result [dict create k_ua_per_v2 [expr {1e6 * $k}] vt_v $vt \
        gmi_bias_full_v $high gmi_bias_low_v $bottom \
        gmi_bias_change_mv [expr {1000 * ($high - $bottom)}] \
        gmi_rin_kohm [expr {1e-3 / [dict get $load gm]}] \
        bgmi_bias_v [drs::equations::detectorBias $vdet $vcom]]

    # Take both offsets from the measured threshold spread
    if {$avt ne "" && $offset ne ""} {
        lassign $size w l series nf
        set sigma [drs::equations::pelgromSigma [expr {$avt / 1000.0}] [expr {$w * $nf}] \
            [expr {$l * $series}]]
        dict set result gmi_bias_sigma_mv [expr {1000 * [drs::equations::gmiBiasOffsetSigma $sigma]}]
        dict set result bgmi_bias_sigma_mv [expr {1000 * $offset}]
        dict set result gmi_gain_1sigma_pct [expr {100 * ([drs::equations::gmiCurrentGain \
            $current $k $vt $k [expr {$vt + $sigma}] 0] - 1)}]
    }
    return $result
}

# Give the two-pole loop's crossover (kHz) from its phase margin
proc drs::predict::Crossover {loop} {
    variable pi
    expr {[dict get $loop pin] * tan((90.0 - [dict get $loop pm_deg]) * $pi / 180.0) / 1e3}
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

    # Print the plain GMI input beside the BGMI
    if {[dict exists $predicted gmi]} {
        lappend lines "plain GMI input on the mirror's diode stack, thesis (2.7) to (2.10), against the BGMI's (2.16), predicted:"
        dict for {key value} [dict get $predicted gmi] {
            lappend lines [format "  %-22s %.4g" $key $value]
        }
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
