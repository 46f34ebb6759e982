# Sizing equations

namespace eval drs::equations {
    namespace export {[a-z]*}

    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi 3.14159265358979323846

    # MIM densities of the kit (F/um^2, F/um), from the r+c *__lin.spice
    # files of sky130A. Both MIM kinds read camimc and cpmimc. The cap corner
    # follows the kit's library sections: the MOS corners keep the typical
    # cap, ll and hl take cap_low, hh and lh take cap_high.
    variable mimKinds {cap_mim_m3_1 cap_mim_m3_2}
    variable mimCorners {
        tt typical ss typical ff typical sf typical fs typical
        ll low hl low hh high lh high
    }
    variable mimValues {
        typical {2.00e-15 0.19e-15}
        low     {1.778e-15 0.03e-15}
        high    {2.231e-15 0.35e-15}
    }

    # Window integral grid: lobes resolved below lobes/T, points per lobe
    # there, and points per decade above it where the lobes are averaged
    variable lobes 20
    variable pointsPerLobe 32
    variable pointsPerDecade 100
}

# Argument checks

proc drs::equations::IsNumber {value} {
    expr {[string is double -strict $value] && $value == $value && abs($value) != Inf}
}

# Check that each named variable of the caller holds a number that obeys the rule
proc drs::equations::Check {rule args} {
    set caller [namespace tail [lindex [info level -1] 0]]
    foreach name $args {
        upvar 1 $name value
        if {![IsNumber $value]} {
            error "$caller: $name \"$value\" is not a number"
        }
        switch -- $rule {
            any {}
            positive {
                if {$value <= 0} {
                    error "$caller: $name must be above 0, got $value"
                }
            }
            nonnegative {
                if {$value < 0} {
                    error "$caller: $name must not be negative, got $value"
                }
            }
            temperature {
                if {$value <= -273.15} {
                    error "$caller: $name $value C is below absolute zero"
                }
            }
            count {
                if {![string is integer -strict $value] || $value < 1} {
                    error "$caller: $name must be a whole number above 0, got $value"
                }
            }
            default {
                error "Check: unknown rule \"$rule\""
            }
        }
    }
}

proc drs::equations::Kelvin {temperatureC} {
    expr {$temperatureC + 273.15}
}

# Constants and bias

proc drs::equations::thermalVoltage {temperatureC} {
    variable boltzmann
    variable charge
    Check temperature temperatureC
    expr {$boltzmann * [Kelvin $temperatureC] / $charge}
}

# Weak-inversion mirror gain, thesis (3.11), deltaVth = Vth(in) - Vth(out)
proc drs::equations::mirrorGain {wlOut wlIn deltaVth n temperatureC} {
    Check positive wlOut wlIn n
    Check any deltaVth
    Check temperature temperatureC
    set ut [thermalVoltage $temperatureC]
    expr {$wlOut / $wlIn * exp($deltaVth / ($n * $ut))}
}

# Detector bias, thesis (2.16)
proc drs::equations::detectorBias {vdet vcom} {
    Check any vdet vcom
    expr {$vdet - $vcom}
}

# Folded cascode gain; the gds of a series stack comes in already divided
proc drs::equations::foldedCascodeGain {gm1 gds1 gds2 gm3 gds3 gm4 gds4 gds5} {
    Check positive gm1 gds1 gds2 gm3 gds3 gm4 gds4 gds5
    set up [expr {$gm3 / $gds3 / ($gds1 + $gds2)}]
    set down [expr {$gm4 / $gds4 / $gds5}]
    expr {$gm1 * $up * $down / ($up + $down)}
}

proc drs::equations::inputResistance {gmMI gdsMI gain} {
    Check positive gmMI
    Check nonnegative gdsMI gain
    expr {1.0 / (($gmMI + $gdsMI) * (1.0 + $gain))}
}

# Offsets

proc drs::equations::biasError {offsetSigma sigmas} {
    Check nonnegative offsetSigma
    Check positive sigmas
    expr {$sigmas * $offsetSigma}
}

# Sum the weighted sigmas of the terms {sigmaVth weight} as squares
proc drs::equations::offsetSigma {terms} {
    if {[catch {llength $terms} count] || $count == 0} {
        error "offsetSigma: no terms, expected a list of {sigmaVth weight}"
    }
    set sum 0.0
    foreach term $terms {
        if {[catch {llength $term} size] || $size != 2} {
            error "offsetSigma: term \"$term\" is not {sigmaVth weight}"
        }
        lassign $term sigmaVth weight
        Check nonnegative sigmaVth
        Check any weight
        set sum [expr {$sum + ($weight * $sigmaVth) ** 2}]
    }
    expr {sqrt($sum)}
}

# Pelgrom sigma of VTH (avt in V um, w and l in um)
proc drs::equations::pelgromSigma {avt w l} {
    Check nonnegative avt
    Check positive w l
    expr {$avt / sqrt($w * $l)}
}

# Sigma of dI/I of a 1:1 mirror whose devices are each series devices of w by l
proc drs::equations::mirrorMismatch {gmid avt w l series} {
    Check positive gmid w l
    Check nonnegative avt
    Check count series
    expr {$gmid * sqrt(2.0) * $avt / sqrt($w * $l * $series)}
}

# Mirror output

proc drs::equations::mirrorOutputResistance {gm4 gds4 gdsStack} {
    Check positive gm4 gds4 gdsStack
    expr {$gm4 / $gds4 / $gdsStack + 1.0 / $gdsStack}
}

# Percent change of the integration current over a drain swing deltaV
proc drs::equations::iflat {current rout deltaV} {
    Check positive current rout
    Check any deltaV
    expr {100.0 * $deltaV / ($rout * $current)}
}

# Noise

# Integrate density(f) sin^2(pi f T) / (pi f)^2 from fmin to fmax, as the
# sum of density(f) w over the points {f w} of windowGrid. For a density
# that is smooth over one lobe the result is within 0.1 % of the integral.
proc drs::equations::windowIntegral {density T fmin fmax} {
    if {[catch {llength $density} size] || $size == 0} {
        error "windowIntegral: density \"$density\" is not a command prefix"
    }
    set grid [Grid windowIntegral $T $fmin $fmax]
    set total 0.0
    foreach {f weight} $grid {
        set value [{*}$density $f]
        if {![IsNumber $value] || $value < 0} {
            error "windowIntegral: density at $f Hz is \"$value\", not a number of 0 or more"
        }
        set total [expr {$total + $value * $weight}]
    }
    return $total
}

# Points {f w} at which a density is weighed by sin^2(pi f T) / (pi f)^2.
# Below lobes/T a log grid places at least pointsPerLobe points on every
# lobe; above it sin^2 is replaced by its mean of 1/2. Both parts use the
# trapezoid rule in ln f.
proc drs::equations::windowGrid {T fmin fmax} {
    Grid windowGrid $T $fmin $fmax
}

proc drs::equations::Grid {caller T fmin fmax} {
    variable lobes
    variable pointsPerLobe
    variable pointsPerDecade
    variable pi
    foreach name {T fmin fmax} {
        if {![IsNumber [set $name]]} {
            error "$caller: $name \"[set $name]\" is not a number"
        }
        if {[set $name] <= 0} {
            error "$caller: $name must be above 0, got [set $name]"
        }
    }
    if {$fmax <= $fmin} {
        error "$caller: fmax $fmax must be above fmin $fmin"
    }

    # Split the band where the lobes start to be averaged
    set split [expr {min(max($lobes / $T, $fmin), $fmax)}]
    set grid {}

    # Resolve the lobes below the split
    if {$split > $fmin} {
        set step [expr {1.0 / ($pointsPerLobe * $lobes)}]
        lappend grid {*}[Trapezoid $fmin $split $step [list apply {{T pi f} {
            expr {(sin($pi * $f * $T) / ($pi * $f)) ** 2}
        }} $T $pi]]
    }

    # Average the lobes above it
    if {$fmax > $split} {
        set step [expr {log(10.0) / $pointsPerDecade}]
        lappend grid {*}[Trapezoid $split $fmax $step [list apply {{pi f} {
            expr {0.5 / ($pi * $f) ** 2}
        }} $pi]]
    }
    return $grid
}

# Trapezoid weights in ln f of window(f) f, at most step apart in ln f
proc drs::equations::Trapezoid {low high step window} {
    set span [expr {log($high / $low)}]
    set count [expr {max(1, int(ceil($span / $step)))}]
    set step [expr {$span / $count}]
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        set f [expr {$low * exp($index * $step)}]
        set weight [expr {[{*}$window $f] * $f * $step}]
        if {$index == 0 || $index == $count} {
            set weight [expr {$weight / 2.0}]
        }
        lappend grid $f $weight
    }
    return $grid
}

# Gate-referred thermal noise, thesis (3.5), in V^2/Hz
proc drs::equations::gateNoise {gm temperatureC} {
    variable boltzmann
    Check positive gm
    Check temperature temperatureC
    expr {8.0 * $boltzmann * [Kelvin $temperatureC] / (3.0 * $gm)}
}

# Drain thermal noise in A^2/Hz
proc drs::equations::drainThermalNoise {gm gamma temperatureC} {
    variable boltzmann
    Check positive gm gamma
    Check temperature temperatureC
    expr {4.0 * $boltzmann * [Kelvin $temperatureC] * $gamma * $gm}
}

# Input-referred noise current of the input stage, thesis (3.1) to (3.4), in A^2/Hz
proc drs::equations::inputReferredNoise {en1 en2 rd} {
    Check nonnegative en1 en2
    Check positive rd
    expr {($en1 ** 2 + $en2 ** 2) / $rd ** 2}
}

# The en2 term of thesis (3.2) before the large-gain step to (3.3), in A^2/Hz.
# The typesetting of (3.2) was lost. This reading is the one that reduces to
# (3.3) as printed, so it treats en2 as a source that the loop amplifies by
# (1 + A). A noise voltage on the gate of MI alone would instead be divided
# by (1 + A), so the (3.4) total is the larger of the two.
proc drs::equations::inputReferredNoiseFull {en2 rd gain gmi} {
    Check nonnegative en2 gain
    Check positive rd gmi
    set loop [expr {(1.0 + $gain) * $gmi}]
    expr {($loop * $en2 / (1.0 + $loop * $rd)) ** 2}
}

# Reset (kT/C) noise, thesis (2.3), in V rms
proc drs::equations::resetNoise {capacitance temperatureC} {
    variable boltzmann
    Check positive capacitance
    Check temperature temperatureC
    expr {sqrt($boltzmann * [Kelvin $temperatureC] / $capacitance)}
}

# Each term (V rms) and their root sum of squares as total
proc drs::equations::noiseBudget {terms} {
    if {[catch {dict size $terms} size] || $size == 0 || 2 * $size != [llength $terms]} {
        error "noiseBudget: terms \"$terms\" is not a dict of name and V rms"
    }
    if {[dict exists $terms total]} {
        error "noiseBudget: a term may not be named total"
    }
    set budget {}
    set sum 0.0
    dict for {name value} $terms {
        if {![IsNumber $value] || $value < 0} {
            error "noiseBudget: term $name \"$value\" is not a number of 0 or more"
        }
        dict set budget $name $value
        set sum [expr {$sum + $value ** 2}]
    }
    dict set budget total [expr {sqrt($sum)}]
    return $budget
}

proc drs::equations::dynamicRange {swing noiseFloor} {
    Check positive swing noiseFloor
    expr {20.0 * log10($swing / $noiseFloor)}
}

# Fixed pattern noise

# Check a matrix of rows (i) of column values (j) and return its column count
proc drs::equations::Matrix {caller matrix} {
    if {[catch {llength $matrix} rows]} {
        error "$caller: matrix is not a list of rows"
    }
    if {$rows < 2} {
        error "$caller: $rows rows, pixel FPN needs more than one row"
    }
    set row 0
    foreach values $matrix {
        if {[catch {llength $values} count]} {
            error "$caller: row $row is not a list"
        }
        if {$row == 0} {
            set columns $count
        }
        if {$columns == 0} {
            error "$caller: row 0 is empty"
        }
        if {$count != $columns} {
            error "$caller: row $row has $count values, row 0 has $columns"
        }
        foreach value $values {
            if {![IsNumber $value]} {
                error "$caller: row $row value \"$value\" is not a number"
            }
        }
        incr row
    }
    return $columns
}

# Pixel FPN, thesis (2.2): deviation of each pixel from its column mean,
# over i j - 1
proc drs::equations::pixelFpn {matrix} {
    set columns [Matrix pixelFpn $matrix]
    set rows [llength $matrix]

    # Take the column means
    set means {}
    for {set column 0} {$column < $columns} {incr column} {
        set sum 0.0
        foreach values $matrix {
            set sum [expr {$sum + [lindex $values $column]}]
        }
        lappend means [expr {$sum / $rows}]
    }

    # Sum the squared deviations
    set sum 0.0
    foreach values $matrix {
        foreach value $values mean $means {
            set sum [expr {$sum + ($value - $mean) ** 2}]
        }
    }
    expr {sqrt($sum / ($rows * $columns - 1))}
}

# Pixel FPN as a percentage of the frame mean
proc drs::equations::pixelFpnPercent {matrix} {
    set columns [Matrix pixelFpnPercent $matrix]
    set sum 0.0
    foreach values $matrix {
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
    }
    set mean [expr {$sum / ([llength $matrix] * $columns)}]
    if {$mean == 0} {
        error "pixelFpnPercent: the frame mean is 0"
    }
    expr {100.0 * [pixelFpn $matrix] / abs($mean)}
}

# Loop

# The loop gain is L(s) = wu / (s (1 + s/wp)): the dominant pole sits at
# AOUT and gives the unity-gain frequency fu = gmA1 / (2 pi cc), the second
# pole pin = gmMI / (2 pi cin) sits at IN. The crossover fc solves
# |L(j 2 pi fc)| = 1 in closed form. With unity feedback the closed loop is
# second order with zeta = sqrt(pin / fu) / 2.
proc drs::equations::loop {gmA1 cc gmMI cin} {
    variable pi
    Check positive gmA1 cc gmMI cin
    set fu [expr {$gmA1 / (2.0 * $pi * $cc)}]
    set pin [expr {$gmMI / (2.0 * $pi * $cin)}]

    # Solve the crossover and the phase margin
    set ratio [expr {$fu / $pin}]
    set fc [expr {$pin * sqrt((sqrt(1.0 + 4.0 * $ratio ** 2) - 1.0) / 2.0)}]
    set pm [expr {90.0 - atan($fc / $pin) * 180.0 / $pi}]

    # Take the closed-loop peaking
    set zeta [expr {0.5 * sqrt($pin / $fu)}]
    set peaking 0.0
    if {$zeta < sqrt(0.5)} {
        set peaking [expr {-20.0 * log10(2.0 * $zeta * sqrt(1.0 - $zeta ** 2))}]
    }
    dict create fu $fu pin $pin pm_deg $pm zeta $zeta peaking_db $peaking
}

# Swing and capacitor

# MIM capacitance from sides in um and densities in F/um^2 and F/um. The
# kit's model first trims each side by 0.025 um (m3_dw, m4_dw), which takes
# about 0.2 % off CINT, so pass the trimmed sides to match a simulation.
proc drs::equations::mimCapacitance {w l areaDensity perimeterDensity} {
    Check positive w l areaDensity
    Check nonnegative perimeterDensity
    expr {$areaDensity * $w * $l + $perimeterDensity * 2.0 * ($w + $l)}
}

# Area and perimeter densities {F/um^2 F/um} of a MIM kind at a corner
proc drs::equations::mimDensities {kind corner} {
    variable mimKinds
    variable mimCorners
    variable mimValues
    set name [regsub {^sky130_fd_pr__} $kind {}]
    if {$name ni $mimKinds} {
        error "mimDensities: unknown kind \"$kind\" (use [join $mimKinds {, }])"
    }
    if {![dict exists $mimCorners $corner]} {
        error "mimDensities: unknown corner \"$corner\" (use [join [dict keys $mimCorners] {, }])"
    }
    dict get $mimValues [dict get $mimCorners $corner]
}

proc drs::equations::swing {current window capacitance} {
    Check nonnegative current
    Check positive window capacitance
    expr {$current * $window / $capacitance}
}

# Margins

proc drs::equations::saturationMargin {vds vdsat} {
    Check any vds
    Check nonnegative vdsat
    expr {$vds - $vdsat}
}

# Headroom of AOUT: the gate of MI sits vsgMI below IN, which the loop holds at vcom
proc drs::equations::aout {vcom vsgMI} {
    Check any vcom vsgMI
    expr {$vcom - $vsgMI}
}

# Smallest margin of a dict device -> margin, as {margin device}
proc drs::equations::worstMargin {margins} {
    if {[catch {dict size $margins} size] || $size == 0 || 2 * $size != [llength $margins]} {
        error "worstMargin: margins \"$margins\" is not a dict of device and margin"
    }
    set worst {}
    dict for {device margin} $margins {
        if {![IsNumber $margin]} {
            error "worstMargin: $device margin \"$margin\" is not a number"
        }
        if {$worst eq "" || $margin < [lindex $worst 0]} {
            set worst [list $margin $device]
        }
    }
    return $worst
}

# Gate modulation input

# Take the GMI pixel's detector bias, thesis (2.7)
proc drs::equations::gmiDetectorBias {vsub vgsLoad vsource} {
    Check any vsub vgsLoad vsource
    expr {$vsub - $vgsLoad - $vsource}
}

# Give the square-law drain current, thesis (2.8). The device is taken as
# off at or below VT, so the current there is 0 rather than the parabola's
# other side.
proc drs::equations::squareLawCurrent {k vgs vt} {
    Check positive k
    Check any vgs vt
    if {$vgs <= $vt} {
        return 0.0
    }
    expr {$k * ($vgs - $vt) ** 2}
}

# Give the gate-source voltage at a current, thesis (2.9)
proc drs::equations::squareLawVgs {current k vt} {
    Check nonnegative current
    Check positive k
    Check any vt
    expr {$vt + sqrt($current / $k)}
}

# Take the GMI pixel's detector bias at the load current, thesis (2.10)
proc drs::equations::gmiDetectorBiasFromCurrent {vsub vtLoad currentLoad kLoad vsource} {
    Check any vsub vtLoad vsource
    Check nonnegative currentLoad
    Check positive kLoad
    expr {$vsub - $vtLoad - sqrt($currentLoad / $kLoad) - $vsource}
}

# Mirror the load current into Minput, whose gate sits at VGS of Mload plus
# Vsource, by thesis (2.8) and (2.9). A negative overdrive leaves Minput off.
proc drs::equations::gmiInputCurrent {currentLoad kLoad vtLoad kInput vtInput vsource} {
    Check nonnegative currentLoad
    Check positive kLoad kInput
    Check any vtLoad vtInput vsource
    set vgsInput [expr {[squareLawVgs $currentLoad $kLoad $vtLoad] + $vsource}]
    squareLawCurrent $kInput $vgsInput $vtInput
}

# Give the current gain Iinput / Iload of the GMI mirror, which is
# (Kinput / Kload) (1 + sqrt(Kload / Iload) (Vsource + VTload - VTinput))^2
# while Minput is on. The thesis's effective gain also multiplies this by
# the DI injection efficiency of (2.5).
proc drs::equations::gmiCurrentGain {currentLoad kLoad vtLoad kInput vtInput vsource} {
    Check positive currentLoad kLoad kInput
    Check any vtLoad vtInput vsource
    expr {[gmiInputCurrent $currentLoad $kLoad $vtLoad $kInput $vtInput $vsource] / $currentLoad}
}

# Fit a square law to ID, gm and VGS of one table point, as {k K vt VT}.
# For a pfet table pass the magnitudes that the table holds.
proc drs::equations::squareLawFit {current gm vgs} {
    Check positive current gm
    Check any vgs
    dict create k [expr {$gm ** 2 / (4.0 * $current)}] vt [expr {$vgs - 2.0 * $current / $gm}]
}

# List the slopes of the detector bias VD against each input of the GMI's
# (2.10) and the BGMI's (2.16)
proc drs::equations::detectorBiasSensitivity {pixel} {
    switch -- $pixel {
        gmi {dict create vsub 1.0 vt -1.0 vsource -1.0}
        bgmi {dict create vdet 1.0 vcom -1.0 vt 0.0 vsource 0.0}
        default {
            error "detectorBiasSensitivity: unknown pixel \"$pixel\" (use gmi, bgmi)"
        }
    }
}

# Give the sigma of the GMI's detector bias from the load's VT mismatch.
# The slope of (2.10) is -1, so the sigma is that of the load's VT.
proc drs::equations::gmiBiasOffsetSigma {sigmaVtLoad} {
    Check nonnegative sigmaVtLoad
    offsetSigma [list [list $sigmaVtLoad [dict get [detectorBiasSensitivity gmi] vt]]]
}
