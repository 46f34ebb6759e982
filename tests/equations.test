# Sizing equation tests

package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require drs

namespace eval ::drs::equations::tests {
    namespace import ::tcltest::*
    namespace import ::drs::equations::*

    # Round to six significant digits, so a factor or a sign shows
    proc digits {value {count 6}} {
        format %.${count}g $value
    }

    proc within {value reference fraction} {
        expr {abs($value - $reference) <= $fraction * abs($reference)}
    }

    # Run each script and keep its error message
    proc failures {args} {
        lmap script $args {
            if {[catch {uplevel 1 $script} message]} {
                set message
            } else {
                list no error, got $message
            }
        }
    }

    # Read camimc and cpmimc from one of the kit's r+c files
    proc kitDensities {file} {
        set root /opt/pdk
        if {[info exists ::env(PDK_ROOT)]} {
            set root $::env(PDK_ROOT)
        }
        set path [file join $root sky130A libs.tech ngspice r+c $file]
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach name {camimc cpmimc} {
            if {![regexp "\\m$name\\s*=\\s*(\\S+)" $text -> value($name)]} {
                error "$path: no $name"
            }
        }
        list [expr {$value(camimc)}] [expr {$value(cpmimc)}]
    }

    proc white {level frequency} {
        return $level
    }

    proc rising {corner frequency} {
        expr {($frequency / $corner) ** 2}
    }

    # Check the thermal voltage and the bias
    test equations-thermal-voltage {kT/q at 27 C} -body {
        # 1.380649e-23 * 300.15 / 1.602176634e-19 = 0.0258649 V
        digits [thermalVoltage 27]
    } -result 0.0258649

    test equations-thermal-voltage-garbled {a temperature that is no number or below 0 K fails} -body {
        failures {thermalVoltage warm} {thermalVoltage -300} {thermalVoltage}
    } -result {{thermalVoltage: temperatureC "warm" is not a number}\
        {thermalVoltage: temperatureC -300 C is below absolute zero}\
        {wrong # args: should be "thermalVoltage temperatureC"}}

    test equations-mirror-gain {weak-inversion gain of (3.11)} -body {
        # 2 / 1 * exp(0.01 / (1.5 * 0.0258649)) = 2 * 1.29401 = 2.58803
        digits [mirrorGain 2 1 0.01 1.5 27]
    } -result 2.58803

    test equations-mirror-gain-garbled {a zero W/L, a negative n or a text VTH step fails} -body {
        failures {mirrorGain 2 0 0.01 1.5 27} {mirrorGain 2 1 0.01 -1 27} \
            {mirrorGain 2 1 step 1.5 27}
    } -result {{mirrorGain: wlIn must be above 0, got 0}\
        {mirrorGain: n must be above 0, got -1}\
        {mirrorGain: deltaVth "step" is not a number}}

    test equations-detector-bias {VD = VDET - VCOM of (2.16)} -body {
        digits [detectorBias 1.1 0.8]
    } -result 0.3

    test equations-detector-bias-garbled {a VCOM that is no number fails} -body {
        failures {detectorBias 1.1 high} {detectorBias 1.1}
    } -result {{detectorBias: vcom "high" is not a number}\
        {wrong # args: should be "detectorBias vdet vcom"}}

    test equations-folded-cascode-gain {gm1 times the two cascoded branches in parallel} -body {
        # up = 1e-6 / 2e-8 / (1e-8 + 3e-8) = 1.25e9, down = 2e-6 / 1e-8 / 0.5e-8 = 4e10
        # A = 1e-6 * 1.25e9 * 4e10 / 4.125e10 = 1212.12
        digits [foldedCascodeGain 1e-6 1e-8 3e-8 1e-6 2e-8 2e-6 1e-8 0.5e-8]
    } -result 1212.12

    test equations-folded-cascode-gain-garbled {a zero gds or a text gm fails} -body {
        failures {foldedCascodeGain 1e-6 1e-8 3e-8 1e-6 2e-8 2e-6 1e-8 0} \
            {foldedCascodeGain gm 1e-8 3e-8 1e-6 2e-8 2e-6 1e-8 0.5e-8}
    } -result {{foldedCascodeGain: gds5 must be above 0, got 0}\
        {foldedCascodeGain: gm1 "gm" is not a number}}

    test equations-input-resistance {1 / ((gm + gds) (1 + A)) at 10 nA} -body {
        # 1 / (2.55e-7 * 1000) = 3921.57 ohm
        digits [inputResistance 2.5e-7 5e-9 999]
    } -result 3921.57

    test equations-input-resistance-garbled {a zero gm or a negative gain fails} -body {
        failures {inputResistance 0 5e-9 999} {inputResistance 2.5e-7 5e-9 -1}
    } -result {{inputResistance: gmMI must be above 0, got 0}\
        {inputResistance: gain must not be negative, got -1}}

    # Check the offsets
    test equations-bias-error {the worst of the samples as sigmas times sigma} -body {
        digits [biasError 0.002 3]
    } -result 0.006

    test equations-bias-error-garbled {a negative sigma or zero sigmas fails} -body {
        failures {biasError -0.002 3} {biasError 0.002 0}
    } -result {{biasError: offsetSigma must not be negative, got -0.002}\
        {biasError: sigmas must be above 0, got 0}}

    test equations-offset-sigma {weighted sigmas add as squares} -body {
        # sqrt((1 * 0.002)^2 + (2 * 0.003)^2) = sqrt(4e-6 + 36e-6) = 0.00632456
        digits [offsetSigma {{0.002 1} {0.003 2}}]
    } -result 0.00632456

    test equations-offset-sigma-garbled {no terms, a term of three values, a text sigma fail} -body {
        failures {offsetSigma {}} {offsetSigma {{0.002 1 2}}} {offsetSigma {{wide 1}}} \
            {offsetSigma {{-0.002 1}}}
    } -result {{offsetSigma: no terms, expected a list of {sigmaVth weight}}\
        {offsetSigma: term "0.002 1 2" is not {sigmaVth weight}}\
        {offsetSigma: sigmaVth "wide" is not a number}\
        {offsetSigma: sigmaVth must not be negative, got -0.002}}

    test equations-pelgrom-sigma {avt / sqrt(W L)} -body {
        # 5e-3 V um / sqrt(1 um * 4 um) = 2.5e-3 V
        digits [pelgromSigma 5e-3 1 4]
    } -result 0.0025

    test equations-pelgrom-sigma-garbled {a zero W or a text L fails} -body {
        failures {pelgromSigma 5e-3 0 4} {pelgromSigma 5e-3 1 long}
    } -result {{pelgromSigma: w must be above 0, got 0}\
        {pelgromSigma: l "long" is not a number}}

    test equations-mirror-mismatch {gm/ID sqrt(2) avt / sqrt(W L series)} -body {
        # 25 * 1.41421 * 5e-3 / sqrt(1 * 20 * 4) = 0.176777 / 8.94427 = 0.0197642
        digits [mirrorMismatch 25 5e-3 1 20 4]
    } -result 0.0197642

    test equations-mirror-mismatch-garbled {a series of 0 or 4.5 or a zero W fails} -body {
        failures {mirrorMismatch 25 5e-3 1 20 0} {mirrorMismatch 25 5e-3 1 20 4.5} \
            {mirrorMismatch 25 5e-3 0 20 4}
    } -result {{mirrorMismatch: series must be a whole number above 0, got 0}\
        {mirrorMismatch: series must be a whole number above 0, got 4.5}\
        {mirrorMismatch: w must be above 0, got 0}}

    # Check the mirror output
    test equations-mirror-output-resistance {(gm4 / gds4 + 1) / gdsStack} -body {
        # (9e-9 / 1e-9 + 1) / 1e-10 = 1e11 ohm
        digits [mirrorOutputResistance 9e-9 1e-9 1e-10]
    } -result 1e+11

    test equations-mirror-output-resistance-garbled {a zero stack gds fails} -body {
        failures {mirrorOutputResistance 9e-9 1e-9 0} {mirrorOutputResistance 9e-9 x 1e-10}
    } -result {{mirrorOutputResistance: gdsStack must be above 0, got 0}\
        {mirrorOutputResistance: gds4 "x" is not a number}}

    test equations-iflat {percent change of the current over the swing} -body {
        # 100 * 0.5 V / (1e11 ohm * 1 nA) = 0.5 %
        digits [iflat 1e-9 1e11 0.5]
    } -result 0.5

    test equations-iflat-garbled {a zero current or a text swing fails} -body {
        failures {iflat 0 1e11 0.5} {iflat 1e-9 1e11 swing}
    } -result {{iflat: current must be above 0, got 0}\
        {iflat: deltaV "swing" is not a number}}

    # Check the window integral
    test equations-window-white {a white density integrates to S T / 2} -body {
        # 1e-26 A^2/Hz * 50e-6 s / 2 = 2.5e-31 A^2; the grid is held to 0.1 %
        set result [windowIntegral [list [namespace current]::white 1e-26] 50e-6 1 1e8]
        puts "equations.test: white window integral [digits $result] A^2, S T / 2 is 2.5e-31 A^2"
        within $result 2.5e-31 0.001
    } -result 1

    test equations-window-half {a window of 25 us gives half of 50 us} -body {
        set density [list [namespace current]::white 1e-26]
        set half [windowIntegral $density 25e-6 1 1e8]
        set full [windowIntegral $density 50e-6 1 1e8]
        list [within $half 1.25e-31 0.001] [within [expr {$half / $full}] 0.5 0.001]
    } -result {1 1}

    test equations-window-rising {a density rising as f^2 is set by the averaged lobes} -body {
        # (f / 1 MHz)^2 sin^2(pi f T) / (pi f)^2 averages to 1 / (2 pi^2 1e12);
        # times (1e8 - 1) Hz that is 5.06606e-6
        set result [windowIntegral [list [namespace current]::rising 1e6] 50e-6 1 1e8]
        within $result 5.06606e-6 0.001
    } -result 1

    test equations-window-garbled {zero T, zero fmin, fmax under fmin and a bad density fail} -body {
        set density [list [namespace current]::white 1e-26]
        failures {windowIntegral $density 0 1 1e8} {windowIntegral $density -50e-6 1 1e8} \
            {windowIntegral $density 50e-6 0 1e8} {windowIntegral $density 50e-6 1e8 1} \
            {windowIntegral [list [namespace current]::white -1e-26] 50e-6 1 1e8} \
            {windowIntegral [list [namespace current]::white quiet] 50e-6 1 1e8} \
            {windowIntegral {} 50e-6 1 1e8}
    } -result {{windowIntegral: T must be above 0, got 0}\
        {windowIntegral: T must be above 0, got -50e-6}\
        {windowIntegral: fmin must be above 0, got 0}\
        {windowIntegral: fmax 1 must be above fmin 1e8}\
        {windowIntegral: density at 1.0 Hz is "-1e-26", not a number of 0 or more}\
        {windowIntegral: density at 1.0 Hz is "quiet", not a number of 0 or more}\
        {windowIntegral: density "" is not a command prefix}}

    # Check the noise sources
    test equations-gate-noise {8 k T / (3 gm) of (3.5)} -body {
        # 8 * 1.380649e-23 * 300.15 / (3 * 1e-6) = 1.10507e-14 V^2/Hz
        digits [gateNoise 1e-6 27]
    } -result 1.10507e-14

    test equations-gate-noise-garbled {a zero gm fails} -body {
        failures {gateNoise 0 27} {gateNoise 1e-6 hot}
    } -result {{gateNoise: gm must be above 0, got 0}\
        {gateNoise: temperatureC "hot" is not a number}}

    test equations-drain-thermal-noise {4 k T gamma gm, the gate noise times gm^2 at gamma 2/3} -body {
        # 4 * 1.380649e-23 * 300.15 * 2/3 * 1e-6 = 1.10507e-26 A^2/Hz
        set drain [drainThermalNoise 1e-6 [expr {2.0 / 3.0}] 27]
        list [digits $drain] [within $drain [expr {[gateNoise 1e-6 27] * 1e-12}] 1e-9]
    } -result {1.10507e-26 1}

    test equations-drain-thermal-noise-garbled {a zero gamma fails} -body {
        failures {drainThermalNoise 1e-6 0 27} {drainThermalNoise -1e-6 1 27}
    } -result {{drainThermalNoise: gamma must be above 0, got 0}\
        {drainThermalNoise: gm must be above 0, got -1e-6}}

    test equations-input-referred-noise {(en1^2 + en2^2) / RD^2 of (3.4)} -body {
        # (9e-16 + 16e-16) / 1e18 = 2.5e-33 A^2/Hz
        digits [inputReferredNoise 3e-8 4e-8 1e9]
    } -result 2.5e-33

    test equations-input-referred-noise-garbled {a zero RD or a negative en fails} -body {
        failures {inputReferredNoise 3e-8 4e-8 0} {inputReferredNoise -3e-8 4e-8 1e9}
    } -result {{inputReferredNoise: rd must be above 0, got 0}\
        {inputReferredNoise: en1 must not be negative, got -3e-8}}

    test equations-input-referred-noise-full {(3.2) by hand at a loop gain of one} -body {
        # (1 * 1e-6 * 1e-7 / (1 + 1 * 1e-6 * 1e6))^2 = (1e-13 / 2)^2 = 2.5e-27 A^2/Hz
        digits [inputReferredNoiseFull 1e-7 1e6 0 1e-6]
    } -result 2.5e-27

    test equations-input-referred-noise-large-gain {(3.2) tends to (3.3) at a gain of 999} -body {
        # (1 + A) gmi RD = 1000 * 2.5e-7 * 1e9 = 2.5e5, so the ratio is (2.5e5 / (1 + 2.5e5))^2
        set full [inputReferredNoiseFull 1e-7 1e9 999 2.5e-7]
        format %.6f [expr {$full / [inputReferredNoise 0 1e-7 1e9]}]
    } -result 0.999992

    test equations-input-referred-noise-full-garbled {a zero gmi or a negative gain fails} -body {
        failures {inputReferredNoiseFull 1e-7 1e9 999 0} {inputReferredNoiseFull 1e-7 1e9 -2 2.5e-7}
    } -result {{inputReferredNoiseFull: gmi must be above 0, got 0}\
        {inputReferredNoiseFull: gain must not be negative, got -2}}

    test equations-reset-noise {sqrt(k T / C) of (2.3)} -body {
        # sqrt(1.380649e-23 * 300.15 / 1e-12) = 6.43740e-5 V
        digits [resetNoise 1e-12 27]
    } -result 6.4374e-05

    test equations-reset-noise-garbled {a zero or negative capacitance fails} -body {
        failures {resetNoise 0 27} {resetNoise -1e-12 27}
    } -result {{resetNoise: capacitance must be above 0, got 0}\
        {resetNoise: capacitance must be above 0, got -1e-12}}

    test equations-noise-budget {each term and the root sum of squares} -body {
        # sqrt(3e-4^2 + 4e-4^2) = 5e-4 V
        dict map {name value} [noiseBudget {reset 3e-4 amplifier 4e-4}] {digits $value}
    } -result {reset 0.0003 amplifier 0.0004 total 0.0005}

    test equations-noise-budget-garbled {an odd list, a negative term or a term named total fails} -body {
        failures {noiseBudget {reset 3e-4 amplifier}} {noiseBudget {reset -3e-4}} \
            {noiseBudget {reset 3e-4 total 1}} {noiseBudget {}}
    } -result {{noiseBudget: terms "reset 3e-4 amplifier" is not a dict of name and V rms}\
        {noiseBudget: term reset "-3e-4" is not a number of 0 or more}\
        {noiseBudget: a term may not be named total}\
        {noiseBudget: terms "" is not a dict of name and V rms}}

    test equations-dynamic-range {20 log10 of swing over noise} -body {
        # 20 * log10(0.5 / 5e-4) = 60 dB
        digits [dynamicRange 0.5 5e-4]
    } -result 60

    test equations-dynamic-range-garbled {a zero noise floor fails} -body {
        failures {dynamicRange 0.5 0} {dynamicRange none 5e-4}
    } -result {{dynamicRange: noiseFloor must be above 0, got 0}\
        {dynamicRange: swing "none" is not a number}}

    # Check the fixed pattern noise
    test equations-pixel-fpn-2x2 {(2.2) by hand on two rows of two columns} -body {
        # Column means 2 and 4, squares 1 + 1 + 4 + 4 = 10, sqrt(10 / 3) = 1.82574
        digits [pixelFpn {{1 2} {3 6}}]
    } -result 1.82574

    test equations-pixel-fpn-3x2 {(2.2) by hand on three rows of two columns} -body {
        # Column means 3 and 12, squares 4 + 1 + 9 + 4 + 4 + 0 = 22, sqrt(22 / 5) = 2.09762
        digits [pixelFpn {{1 10} {2 14} {6 12}}]
    } -result 2.09762

    test equations-pixel-fpn-one-column {one column of three rows uses i j - 1 = 2} -body {
        # Mean 3, squares 4 + 1 + 9 = 14, sqrt(14 / 2) = 2.64575
        digits [pixelFpn {{1} {2} {6}}]
    } -result 2.64575

    test equations-pixel-fpn-percent {FPN over the frame mean} -body {
        # 100 * 2.09762 / (45 / 6) = 27.9682 %
        digits [pixelFpnPercent {{1 10} {2 14} {6 12}}]
    } -result 27.9682

    test equations-pixel-fpn-shape {one row, a ragged matrix, a text value or no list fails} -body {
        set unbalanced "\{1 2\} \{3"
        failures {pixelFpn {{1 2 3}}} {pixelFpn {{1 2} {3}}} {pixelFpn {{1} {3 4}}} \
            {pixelFpn {{1 2} {3 dark}}} {pixelFpn $unbalanced} {pixelFpn {{} {}}} {pixelFpn {}}
    } -result {{pixelFpn: 1 rows, pixel FPN needs more than one row}\
        {pixelFpn: row 1 has 1 values, row 0 has 2}\
        {pixelFpn: row 1 has 2 values, row 0 has 1}\
        {pixelFpn: row 1 value "dark" is not a number}\
        {pixelFpn: matrix is not a list of rows}\
        {pixelFpn: row 0 is empty}\
        {pixelFpn: 0 rows, pixel FPN needs more than one row}}

    test equations-pixel-fpn-percent-garbled {a frame mean of 0, a ragged matrix fails} -body {
        failures {pixelFpnPercent {{-1 1} {1 -1}}} {pixelFpnPercent {{1 2} {3}}}
    } -result {{pixelFpnPercent: the frame mean is 0}\
        {pixelFpnPercent: row 1 has 1 values, row 0 has 2}}

    # Check the loop
    test equations-loop {fu 1 MHz and pin 1.5 MHz by hand} -body {
        # fc^2 = pin^2 / 2 (sqrt(1 + 4 fu^2 / pin^2) - 1) = 1.125e12 * 0.666667, fc = 866.025 kHz
        # pm = 90 - atan(0.57735) = 60 deg, zeta = sqrt(1.5) / 2 = 0.612372
        # peaking = -20 log10(2 * 0.612372 * sqrt(0.625)) = 0.280287 dB
        set pi [expr {acos(-1)}]
        set result [loop [expr {2 * $pi * 1e-6}] 1e-12 [expr {2 * $pi * 1.5e-6}] 1e-12]
        dict map {name value} $result {digits $value}
    } -result {fu 1e+06 pin 1.5e+06 pm_deg 60 zeta 0.612372 peaking_db 0.280287}

    test equations-loop-peaking-limit {pin/fu of 1.00 peaks under 1.25 dB, 0.99 past it} -body {
        # zeta 0.5 gives 1.24939 dB, zeta 0.497494 gives 1.27858 dB
        set pi [expr {acos(-1)}]
        lmap ratio {1.00 0.99 1.00} {
            set result [loop [expr {2 * $pi * 1e-6}] 1e-12 [expr {2 * $pi * $ratio * 1e-6}] 1e-12]
            set peaking [dict get $result peaking_db]
            list [digits $peaking] [expr {$peaking > 1.25}]
        }
    } -result {{1.24939 0} {1.27858 1} {1.24939 0}}

    test equations-loop-peaking-edge {zeta just under 1/sqrt(2) peaks, just over it does not} -body {
        # pin/fu 1.9: zeta 0.689202, 0.0108710 dB; pin/fu 2.1: zeta 0.724569, 0 dB
        set pi [expr {acos(-1)}]
        lmap ratio {2.1 1.9 2.1} {
            digits [dict get [loop [expr {2 * $pi * 1e-6}] 1e-12 \
                [expr {2 * $pi * $ratio * 1e-6}] 1e-12] peaking_db]
        }
    } -result {0 0.010871 0}

    test equations-loop-garbled {a zero CC or a text gm fails} -body {
        failures {loop 6e-6 0 9e-6 1e-12} {loop 6e-6 1e-12 fast 1e-12}
    } -result {{loop: cc must be above 0, got 0}\
        {loop: gmMI "fast" is not a number}}

    # Check the capacitor and the swing
    test equations-mim-capacitance {CINT 23 um by 20 um at the kit's tt densities} -body {
        # 2e-15 * 23 * 20 + 0.19e-15 * 2 * (23 + 20) = 920e-15 + 16.34e-15 = 936.34 fF
        digits [mimCapacitance 23 20 {*}[mimDensities cap_mim_m3_1 tt]]
    } -result 9.3634e-13

    test equations-mim-capacitance-garbled {a zero side or a negative perimeter density fails} -body {
        failures {mimCapacitance 0 20 2e-15 0.19e-15} {mimCapacitance 23 20 2e-15 -0.19e-15}
    } -result {{mimCapacitance: w must be above 0, got 0}\
        {mimCapacitance: perimeterDensity must not be negative, got -0.19e-15}}

    test equations-mim-densities {both kinds at the typical, low and high cap corners} -body {
        list [mimDensities cap_mim_m3_1 tt] [mimDensities sky130_fd_pr__cap_mim_m3_2 ss] \
            [mimDensities cap_mim_m3_1 hl] [mimDensities cap_mim_m3_2 lh]
    } -result {{2.00e-15 0.19e-15} {2.00e-15 0.19e-15} {1.778e-15 0.03e-15} {2.231e-15 0.35e-15}}

    test equations-mim-densities-kit {the densities match the kit's r+c files} -body {
        lmap {corner file} {
            tt res_typical__cap_typical__lin.spice
            ll res_low__cap_low__lin.spice
            hh res_high__cap_high__lin.spice
            hl res_high__cap_low__lin.spice
            lh res_low__cap_high__lin.spice
        } {
            set kit [kitDensities $file]
            set table [mimDensities cap_mim_m3_1 $corner]
            expr {[lindex $kit 0] == [lindex $table 0] && [lindex $kit 1] == [lindex $table 1]}
        }
    } -result {1 1 1 1 1}

    test equations-mim-densities-garbled {an unknown kind or corner fails} -body {
        failures {mimDensities cap_mim_m3_9 tt} {mimDensities cap_mim_m3_1 nokit}
    } -result {{mimDensities: unknown kind "cap_mim_m3_9" (use cap_mim_m3_1, cap_mim_m3_2)}\
        {mimDensities: unknown corner "nokit" (use tt, ss, ff, sf, fs, ll, hl, hh, lh)}}

    test equations-swing {I T / C at 10 nA on CINT} -body {
        # 10e-9 A * 50e-6 s / 936.34e-15 F = 0.533994 V
        digits [swing 10e-9 50e-6 9.3634e-13]
    } -result 0.533994

    test equations-swing-garbled {a zero window or capacitance fails} -body {
        failures {swing 10e-9 0 9.3634e-13} {swing 10e-9 50e-6 -9.3634e-13}
    } -result {{swing: window must be above 0, got 0}\
        {swing: capacitance must be above 0, got -9.3634e-13}}

    # Check the margins
    test equations-saturation-margin {VDS - VDSAT} -body {
        list [digits [saturationMargin 0.3 0.1]] [digits [saturationMargin 0.1 0.3]]
    } -result {0.2 -0.2}

    test equations-saturation-margin-garbled {a negative VDSAT or a text VDS fails} -body {
        failures {saturationMargin 0.3 -0.1} {saturationMargin low 0.1}
    } -result {{saturationMargin: vdsat must not be negative, got -0.1}\
        {saturationMargin: vds "low" is not a number}}

    test equations-aout {AOUT = VCOM - VSG of MI} -body {
        digits [aout 0.8 0.55]
    } -result 0.25

    test equations-aout-garbled {a text VSG fails} -body {
        failures {aout 0.8 vsg} {aout 0.8}
    } -result {{aout: vsgMI "vsg" is not a number}\
        {wrong # args: should be "aout vcom vsgMI"}}

    test equations-worst-margin {the smallest margin in either order} -body {
        list [worstMargin {MN1 0.05 MN3 0.12}] [worstMargin {MN3 0.12 MN1 0.05}] \
            [worstMargin {MN1 0.05 MI -0.02}] [worstMargin {MI -0.02 MN1 0.05}]
    } -result {{0.05 MN1} {0.05 MN1} {-0.02 MI} {-0.02 MI}}

    test equations-worst-margin-garbled {no devices, an odd list or a text margin fails} -body {
        failures {worstMargin {}} {worstMargin {MN1 0.05 MN3}} {worstMargin {MN1 0.05 MN3 wide}}
    } -result {{worstMargin: margins "" is not a dict of device and margin}\
        {worstMargin: margins "MN1 0.05 MN3" is not a dict of device and margin}\
        {worstMargin: MN3 margin "wide" is not a number}}

    # Check the gate modulation input
    test equations-gmi-detector-bias {VD = Vsub - VGS of Mload - Vsource of (2.7)} -body {
        # 3.3 - 0.9 - 0.5 = 1.9 V
        digits [gmiDetectorBias 3.3 0.9 0.5]
    } -result 1.9

    test equations-gmi-detector-bias-garbled {a text VGS or a missing Vsource fails} -body {
        failures {gmiDetectorBias 3.3 vgs 0.5} {gmiDetectorBias 3.3 0.9}
    } -result {{gmiDetectorBias: vgsLoad "vgs" is not a number}\
        {wrong # args: should be "gmiDetectorBias vsub vgsLoad vsource"}}

    test equations-square-law-current {K (VGS - VT)^2 of (2.8)} -body {
        # 1e-4 * (0.8 - 0.5)^2 = 9e-6 A
        digits [squareLawCurrent 1e-4 0.8 0.5]
    } -result 9e-06

    test equations-square-law-current-order {VGS above VT gives the parabola, at or below VT nothing} -body {
        # VGS 0.8 V over VT 0.5 V gives 9e-6 A; VGS 0.5 V under VT 0.8 V and VGS = VT give 0
        list [digits [squareLawCurrent 1e-4 0.8 0.5]] [digits [squareLawCurrent 1e-4 0.5 0.8]] \
            [digits [squareLawCurrent 1e-4 0.5 0.5]]
    } -result {9e-06 0 0}

    test equations-square-law-current-garbled {a zero or negative K or a text VGS fails} -body {
        failures {squareLawCurrent 0 0.8 0.5} {squareLawCurrent -1e-4 0.8 0.5} \
            {squareLawCurrent 1e-4 high 0.5}
    } -result {{squareLawCurrent: k must be above 0, got 0}\
        {squareLawCurrent: k must be above 0, got -1e-4}\
        {squareLawCurrent: vgs "high" is not a number}}

    test equations-square-law-vgs {VT + sqrt(I / K) of (2.9), and back through (2.8)} -body {
        # 0.5 + sqrt(9e-6 / 1e-4) = 0.5 + 0.3 = 0.8 V, which gives 9e-6 A back
        set vgs [squareLawVgs 9e-6 1e-4 0.5]
        list [digits $vgs] [digits [squareLawCurrent 1e-4 $vgs 0.5]]
    } -result {0.8 9e-06}

    test equations-square-law-vgs-garbled {a negative current, a zero K or a text VT fails} -body {
        failures {squareLawVgs -9e-6 1e-4 0.5} {squareLawVgs 9e-6 0 0.5} {squareLawVgs 9e-6 1e-4 vt}
    } -result {{squareLawVgs: current must not be negative, got -9e-6}\
        {squareLawVgs: k must be above 0, got 0}\
        {squareLawVgs: vt "vt" is not a number}}

    test equations-gmi-detector-bias-from-current {(2.10) by hand, and (2.7) with (2.9)} -body {
        # 3.3 - 0.5 - sqrt(9e-6 / 1e-4) - 0.5 = 3.3 - 0.5 - 0.3 - 0.5 = 2.0 V
        list [digits [gmiDetectorBiasFromCurrent 3.3 0.5 9e-6 1e-4 0.5]] \
            [digits [gmiDetectorBias 3.3 [squareLawVgs 9e-6 1e-4 0.5] 0.5]]
    } -result {2 2}

    test equations-gmi-detector-bias-from-current-garbled {a negative current, a zero K or a text Vsub fails} -body {
        failures {gmiDetectorBiasFromCurrent 3.3 0.5 -9e-6 1e-4 0.5} \
            {gmiDetectorBiasFromCurrent 3.3 0.5 9e-6 0 0.5} \
            {gmiDetectorBiasFromCurrent sub 0.5 9e-6 1e-4 0.5}
    } -result {{gmiDetectorBiasFromCurrent: currentLoad must not be negative, got -9e-6}\
        {gmiDetectorBiasFromCurrent: kLoad must be above 0, got 0}\
        {gmiDetectorBiasFromCurrent: vsub "sub" is not a number}}

    test equations-gmi-input-current {Kinput (sqrt(Iload / Kload) + Vsource + VTload - VTinput)^2} -body {
        # 2e-4 * (sqrt(1e-8 / 1e-4) + 0.1 + 0.5 - 0.49)^2 = 2e-4 * 0.12^2 = 2.88e-6 A
        digits [gmiInputCurrent 1e-8 1e-4 0.5 2e-4 0.49 0.1]
    } -result 2.88e-06

    test equations-gmi-input-current-off {a Vsource that takes the gate of Minput under its VT gives nothing} -body {
        # 0.01 - 0.2 + 0.5 - 0.49 = -0.18 V of overdrive
        digits [gmiInputCurrent 1e-8 1e-4 0.5 2e-4 0.49 -0.2]
    } -result 0

    test equations-gmi-input-current-garbled {a negative load current, a zero Kinput or a text VT fails} -body {
        failures {gmiInputCurrent -1e-8 1e-4 0.5 2e-4 0.49 0.1} \
            {gmiInputCurrent 1e-8 1e-4 0.5 0 0.49 0.1} {gmiInputCurrent 1e-8 1e-4 0.5 2e-4 vt 0.1}
    } -result {{gmiInputCurrent: currentLoad must not be negative, got -1e-8}\
        {gmiInputCurrent: kInput must be above 0, got 0}\
        {gmiInputCurrent: vtInput "vt" is not a number}}

    test equations-gmi-current-gain {Iinput / Iload by hand and in closed form} -body {
        # 2.88e-6 / 1e-8 = 288; (2e-4 / 1e-4) * (1 + sqrt(1e-4 / 1e-8) * (0.1 + 0.01))^2 = 2 * 12^2 = 288
        digits [gmiCurrentGain 1e-8 1e-4 0.5 2e-4 0.49 0.1]
    } -result 288

    test equations-gmi-current-gain-unity {equal devices at Vsource 0 give a gain of 1} -body {
        digits [gmiCurrentGain 1e-8 1e-4 0.5 1e-4 0.5 0]
    } -result 1

    test equations-gmi-current-gain-threshold-order {VTload above VTinput raises the gain, below it lowers it} -body {
        # VTload 0.5, VTinput 0.49: 2 * (1 + 100 * 0.11)^2 = 288
        # VTload 0.49, VTinput 0.5: 2 * (1 + 100 * 0.09)^2 = 200
        list [digits [gmiCurrentGain 1e-8 1e-4 0.5 2e-4 0.49 0.1]] \
            [digits [gmiCurrentGain 1e-8 1e-4 0.49 2e-4 0.5 0.1]]
    } -result {288 200}

    test equations-gmi-current-gain-adaptive {the gain falls as the load current rises} -body {
        # 1e-6 A: 2 * (1 + sqrt(1e-4 / 1e-6) * 0.11)^2 = 2 * 2.1^2 = 8.82
        lmap current {1e-8 1e-6 1e-8} {
            digits [gmiCurrentGain $current 1e-4 0.5 2e-4 0.49 0.1]
        }
    } -result {288 8.82 288}

    test equations-gmi-current-gain-garbled {a zero load current, a negative Kload or a text Vsource fails} -body {
        failures {gmiCurrentGain 0 1e-4 0.5 2e-4 0.49 0.1} \
            {gmiCurrentGain 1e-8 -1e-4 0.5 2e-4 0.49 0.1} {gmiCurrentGain 1e-8 1e-4 0.5 2e-4 0.49 bias}
    } -result {{gmiCurrentGain: currentLoad must be above 0, got 0}\
        {gmiCurrentGain: kLoad must be above 0, got -1e-4}\
        {gmiCurrentGain: vsource "bias" is not a number}}

    test equations-square-law-fit {K = gm^2 / (4 I) and VT = VGS - 2 I / gm, which give I and gm back} -body {
        # K = (1e-5)^2 / (4 * 1e-6) = 2.5e-5 A/V^2, VT = 0.6 - 2 * 1e-6 / 1e-5 = 0.4 V
        # 2.5e-5 * (0.6 - 0.4)^2 = 1e-6 A, 2 sqrt(2.5e-5 * 1e-6) = 1e-5 S
        set fit [squareLawFit 1e-6 1e-5 0.6]
        set k [dict get $fit k]
        set vt [dict get $fit vt]
        list [digits $k] [digits $vt] [digits [squareLawCurrent $k 0.6 $vt]] \
            [digits [expr {2.0 * sqrt($k * 1e-6)}]]
    } -result {2.5e-05 0.4 1e-06 1e-05}

    test equations-square-law-fit-garbled {a zero current, a negative gm or a text VGS fails} -body {
        failures {squareLawFit 0 1e-5 0.6} {squareLawFit 1e-6 -1e-5 0.6} {squareLawFit 1e-6 1e-5 gate}
    } -result {{squareLawFit: current must be above 0, got 0}\
        {squareLawFit: gm must be above 0, got -1e-5}\
        {squareLawFit: vgs "gate" is not a number}}

    test equations-detector-bias-sensitivity {the GMI's VD follows VT and Vsource, the BGMI's neither, in either order} -body {
        lmap pixel {gmi bgmi gmi} {
            detectorBiasSensitivity $pixel
        }
    } -result {{vsub 1.0 vt -1.0 vsource -1.0} {vdet 1.0 vcom -1.0 vt 0.0 vsource 0.0}\
        {vsub 1.0 vt -1.0 vsource -1.0}}

    test equations-detector-bias-sensitivity-slopes {the slopes match 1 mV steps of (2.10) and (2.16)} -body {
        # Step VT and Vsource of (2.10) and VDET and VCOM of (2.16) by 1 mV each
        set base [gmiDetectorBiasFromCurrent 3.3 0.5 9e-6 1e-4 0.5]
        set gmi [list \
            [expr {([gmiDetectorBiasFromCurrent 3.3 0.501 9e-6 1e-4 0.5] - $base) / 0.001}] \
            [expr {([gmiDetectorBiasFromCurrent 3.3 0.5 9e-6 1e-4 0.501] - $base) / 0.001}]]
        set bgmi [list [expr {([detectorBias 1.101 0.8] - [detectorBias 1.1 0.8]) / 0.001}] \
            [expr {([detectorBias 1.1 0.801] - [detectorBias 1.1 0.8]) / 0.001}]]
        set gmiTable [detectorBiasSensitivity gmi]
        set bgmiTable [detectorBiasSensitivity bgmi]
        list [within [lindex $gmi 0] [dict get $gmiTable vt] 1e-9] \
            [within [lindex $gmi 1] [dict get $gmiTable vsource] 1e-9] \
            [within [lindex $bgmi 0] [dict get $bgmiTable vdet] 1e-9] \
            [within [lindex $bgmi 1] [dict get $bgmiTable vcom] 1e-9]
    } -result {1 1 1 1}

    test equations-detector-bias-sensitivity-garbled {an unknown pixel or no pixel fails} -body {
        failures {detectorBiasSensitivity di} {detectorBiasSensitivity}
    } -result {{detectorBiasSensitivity: unknown pixel "di" (use gmi, bgmi)}\
        {wrong # args: should be "detectorBiasSensitivity pixel"}}

    test equations-gmi-bias-offset-sigma {the GMI's VD sigma is the load's VT sigma} -body {
        # Slope -1: sqrt((-1 * 0.002)^2) = 0.002 V; the load at avt 5e-3 V um, 1 um by 4 um gives 0.0025 V
        list [digits [gmiBiasOffsetSigma 0.002]] [digits [gmiBiasOffsetSigma [pelgromSigma 5e-3 1 4]]]
    } -result {0.002 0.0025}

    test equations-gmi-bias-offset-sigma-garbled {a negative or text sigma fails} -body {
        failures {gmiBiasOffsetSigma -0.002} {gmiBiasOffsetSigma wide}
    } -result {{gmiBiasOffsetSigma: sigmaVtLoad must not be negative, got -0.002}\
        {gmiBiasOffsetSigma: sigmaVtLoad "wide" is not a number}}
}
