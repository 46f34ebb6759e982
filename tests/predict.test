# Predicted figure tests

package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require drs

namespace eval ::predict::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]

    proc path {name} {
        variable root
        file join $root {*}[split $name /]
    }

    # Predict the committed design at tt once for this file
    variable predicted {}
    proc predicted {} {
        variable predicted
        if {$predicted ne ""} {
            return $predicted
        }
        set tables [dict create]
        foreach kind [drs::tables::devices] {
            set file [path build/tables/${kind}_tt.csv]
            if {![file exists $file]} {
                error "$file is missing, run make tables first"
            }
            dict set tables $kind [drs::tables::read $file]
        }
        puts "predict.test: predicting the committed design at tt"
        set predicted [drs::predict::figures [drs::size::load [path design/bgmi.targets.tcl]] \
            [sizes::load [path design/bgmi.sizes.tcl]] $tables tt]
    }

    # Check against hand calculations
    test predict-swing {the swing is 10.3 nA (source and shunt) x 50 us over CINT of 2 fF/um2 x 460 um2 + 0.19 fF/um x 86 um} -body {
        format %.4f [dict get [predicted] swing_v]
    } -result 0.5500

    test predict-aout {AOUT lies in its window, and MI's margin is VCOM less DIN less MI's VDSAT} -body {
        set figures [predicted]
        set extra [dict get $figures extra]
        set margin [expr {0.8 - [dict get $figures din_v] - [dict get $extra mi_vdsat_10n]}]
        list [expr {[dict get $figures aout_v] > 0.25 && [dict get $figures aout_v] < 0.9}] \
            [expr {abs($margin - [dict get $extra mi_margin_10n]) < 1e-9}]
    } -result {1 1}

    test predict-rin {Rin is 1 / (gm (1 + A)) within the 2 kohm to 10 kohm scale of the row} -body {
        set figures [predicted]
        expr {[dict get $figures rin_kohm] > 0.1 && [dict get $figures rin_kohm] < 10}
    } -result 1

    test predict-offset {with the kit's 5.456 and 10.89 mV um, the offset sigma is the hand budget's 3.64 mV within 10 %} -body {
        set tables [dict create]
        foreach kind [drs::tables::devices] {
            dict set tables $kind [drs::tables::read [path build/tables/${kind}_tt.csv]]
        }
        set figures [drs::predict::figures [drs::size::load [path design/bgmi.targets.tcl]] \
            [sizes::load [path design/bgmi.sizes.tcl]] $tables tt \
            {nfet_01v8_lvt {avt_mv_um 5.456} pfet_01v8_lvt {avt_mv_um 10.89}}]
        set sigma [dict get $figures extra offset_sigma_mv]
        puts [format "predict.test: offset sigma %.3f mV, 3 sigma %.2f mV" $sigma \
            [dict get $figures extra bias_err_3sigma_mv]]
        list [expr {abs($sigma / 3.64 - 1) < 0.1}] \
            [expr {abs([dict get $figures extra bias_err_3sigma_mv] - 3 * $sigma) < 1e-9}]
    } -result {1 1}

    # Lay out the comparison
    test predict-error {the error is a percentage, or a difference where the simulated figure is zero} -body {
        list [drs::predict::Error 1.1 1.0] [drs::predict::Error 0.9 1.0] [drs::predict::Error 0.5 0]
    } -result {{+10.0 %} {-10.0 %} {+0.5 abs}}

    test predict-table-missing {a simulated figure that is missing stops the table} -body {
        set figures [predicted]
        drs::predict::table $figures [dict remove $figures swing_v]
    } -returnCodes error -result {check: no simulated figure swing_v}

    test predict-table-margins {the margins are listed smallest first, in either order} -body {
        set figures [predicted]
        set first [drs::predict::table $figures [dict merge $figures {margins {MA1 0.3 MI 0.1}}]]
        set second [drs::predict::table $figures [dict merge $figures {margins {MI 0.1 MA1 0.3}}]]
        set index [lsearch $first "saturation margins*"]
        list [lrange $first $index+1 $index+2] [expr {$first eq $second}]
    } -result {{{  MI          0.100} {  MA1         0.300}} 1}
}

namespace eval ::predict::tests {
    # Check the peaking of the loop with its zero against a hand calculation
    test predict-peaking-hand {wp = 4 wu with no DIN pole peaks 10 log10(4/3) = 1.249 dB at w = sqrt(2) wu} -body {
        format %.3f [drs::predict::Peaking 4.0 1.0 1e12]
    } -result 1.249

    test predict-peaking-filtered {a DIN pole at wu takes the peaking below the loop's own} -body {
        expr {[drs::predict::Peaking 4.0 1.0 1.0] < 1.249}
    } -result 1

    test predict-peaking-garbled {a frequency of zero fails} -body {
        drs::predict::Peaking 4.0 0 1.0
    } -returnCodes error -result {peaking: "0" is not a positive frequency}
}

namespace eval ::predict::tests {
    variable q 1.602176634e-19
    variable k 1.380649e-23

    # Bias of a device at 27 C with the given slope factor and normalized
    # inversion charge at the source
    proc bias {current slope inversion} {
        set thermal [drs::equations::thermalVoltage 27]
        set gmid [expr {1.0 / ($slope * $thermal * (1.0 + $inversion))}]
        set gm [expr {$gmid * $current}]
        dict create ID $current gm $gm gmb [expr {($slope - 1) * $gm}] gm/ID $gmid
    }

    proc near {value expected tolerance} {
        expr {abs($value / $expected - 1) <= $tolerance}
    }

    # Drain thermal noise over the inversion level
    test predict-drain-noise-weak {in weak inversion the drain noise is 2qI} -body {
        variable q
        near [drs::predict::DrainNoise [bias 1e-9 1.25 0] 27] [expr {2 * $q * 1e-9}] 1e-9
    } -result 1

    test predict-drain-noise-moderate {at q = 3 the drain noise is 2qI (1 + 4q/3) / (1 + q)^2 = 0.3125 x 2qI} -body {
        variable q
        near [drs::predict::DrainNoise [bias 1e-9 1.25 3] 27] [expr {0.3125 * 2 * $q * 1e-9}] 1e-9
    } -result 1

    test predict-drain-noise-strong {far in strong inversion the drain noise tends to (8/3) kT n gm} -body {
        variable k
        set device [bias 1e-6 1.25 1e4]
        near [drs::predict::DrainNoise $device 27] \
            [expr {8.0 / 3 * $k * 300.15 * 1.25 * [dict get $device gm]}] 1e-4
    } -result 1

    test predict-drain-noise-continuous {the noise has no step at gm/ID = 15} -body {
        set thermal [drs::equations::thermalVoltage 27]
        set values {}
        foreach gmid {14.999 15.001} {
            set gm [expr {$gmid * 1e-9}]
            lappend values [drs::predict::DrainNoise [dict create ID 1e-9 gm $gm gmb [expr {0.25 * $gm}] gm/ID $gmid] 27]
        }
        near [lindex $values 0] [lindex $values 1] 1e-3
    } -result 1

    # Window integrals of each term against closed forms. The stage has no
    # shunt and an ideal integrator at AOUT, and its poles gmi/Cin = 1e7
    # rad/s and gm1/Cout = 1e5 rad/s lie far apart and far above 1/T.
    variable stage {gin 0 cin 1e-12 gmi 1e-5 gm1 1e-7 gout 0 cout 1e-12 gdin 1.0 cdin 1e-18}
    variable quiet {vz 0 vbp_density 0 vbp_weight 0 vbp_conductance 1 vbp_capacitance 1e-15
        vbn_density 0 vbn_weight 0 vbn_conductance 1 vbn_capacitance 1e-15 mfp_gm 0}

    test predict-noise-mirror-out {the output side's white noise S gives S T / 2} -body {
        variable stage
        variable quiet
        set charges [drs::predict::NoiseCharges $stage 0 $quiet 1e-27 0 50e-6]
        near [dict get $charges mirror_out] [expr {1e-27 * 50e-6 / 2}] 1e-3
    } -result 1

    test predict-noise-mirror-in {the diode side through the DIN pole, tau = 20 us, gives S/2 (T - tau (1 - exp(-T/tau)))} -body {
        variable stage
        variable quiet
        set charges [drs::predict::NoiseCharges [dict merge $stage {gdin 5e-8 cdin 1e-12}] 0 $quiet 1e-27 0 50e-6]
        set tau 20e-6
        set expected [expr {1e-27 / 2 * (50e-6 - $tau * (1 - exp(-50e-6 / $tau)))}]
        puts [format "predict.test: diode side %.5g C^2, by hand %.5g C^2" [dict get $charges mirror_in] $expected]
        list [near [dict get $charges mirror_in] $expected 1e-3] \
            [expr {[dict get $charges mirror_in] < 0.7 * [dict get $charges mirror_out]}]
    } -result {1 1}

    test predict-noise-amplifier {the loop charges Cin with vn, Cin^2 S gm1 / (2 Cout)} -body {
        variable stage
        variable quiet
        set charges [drs::predict::NoiseCharges $stage 1e-12 $quiet 0 0 50e-6]
        set expected [expr {1e-24 * 1e-12 * 1e-7 / (2 * 1e-12)}]
        puts [format "predict.test: amplifier %.5g C^2, by hand %.5g C^2" [dict get $charges amplifier] $expected]
        near [dict get $charges amplifier] $expected 0.015
    } -result 1

    test predict-noise-injection {MI's noise passes above gmi/Cin only, S Cin / (2 gmi)} -body {
        variable stage
        variable quiet
        set charges [drs::predict::NoiseCharges $stage 0 $quiet 0 1e-27 50e-6]
        set expected [expr {1e-27 * 1e-12 / (2 * 1e-5)}]
        puts [format "predict.test: injection %.5g C^2, by hand %.5g C^2" [dict get $charges injection] $expected]
        near [dict get $charges injection] $expected 0.015
    } -result 1

    test predict-noise-rowhalf-path {noise on VZ reaches INT as the amplifier's input noise does} -body {
        variable stage
        variable quiet
        set charges [drs::predict::NoiseCharges $stage 0 [dict merge $quiet {vz 1e-12}] 0 0 50e-6]
        set reference [drs::predict::NoiseCharges $stage 1e-12 $quiet 0 0 50e-6]
        near [dict get $charges rowhalf] [dict get $reference amplifier] 1e-12
    } -result 1

    # Row half referred to MA1's gate: MA1 gm 20 nS, gmb 5 nS, MREP gm 40
    # nS, gmb 10 nS, MA2 and MFX 20 nS, all in weak inversion
    test predict-rowhalf-weights {VZ weight (gm1 + gmb1) / (gm1 (gmr + gmbr)) = 2.5e7, VBP weight 0.5, VBN weight gm5/gm1 = 0.75} -body {
        variable q
        proc device {current gm gmb {gate 1e-13} {gds 1e-10}} {
            dict create ID $current gm $gm gmb $gmb gm/ID [expr {$gm / $current}] gate $gate gds $gds
        }
        set weak [expr {1.0 / (1.25 * [drs::equations::thermalVoltage 27])}]
        set ma1 [device 0.6e-9 20e-9 5e-9]
        set ma2 [device [expr {20e-9 / $weak}] 20e-9 5e-9]
        set ma5 [device [expr {15e-9 / $weak}] 15e-9 3.75e-9]
        set rowhalf [dict create]
        foreach {name gm} {MREP 40e-9 MFX 20e-9 MDBP 20e-9 MFP 30e-9 MDBN 15e-9 MFN 10e-9} {
            dict set rowhalf $name [device [expr {$gm / $weak}] $gm [expr {0.25 * $gm}]]
        }
        set result [drs::predict::RowhalfNoise $ma1 $ma2 $ma5 $rowhalf 27]
        set vz [expr {2.5e7 ** 2 * 2 * $q * (40e-9 + 20e-9) / $weak}]
        list [near [dict get $result vz] $vz 1e-9] [format %.4f [dict get $result vbp_weight]] \
            [format %.4f [dict get $result vbn_weight]] [format %.4g [dict get $result vbp_conductance]] \
            [format %.4g [dict get $result vbp_capacitance]]
    } -result {1 0.5000 0.7500 2.01e-08 3e-13}

    # Terms of the committed design at tt, and the table that shows them
    test predict-noise-terms {every term is there, and the total is their root sum of squares} -body {
        set figures [predicted]
        set sum 0.0
        foreach term {mirror_out mirror_in amplifier injection rowhalf} {
            set sum [expr {$sum + [dict get $figures noise_${term}_uv] ** 2}]
        }
        puts [format "predict.test: noise at tt %.1f uV, mirror out %.1f, in %.1f, amplifier %.1f, MI %.1f, row half %.1f" \
            [dict get $figures noise_1n_uv] [dict get $figures noise_mirror_out_uv] \
            [dict get $figures noise_mirror_in_uv] [dict get $figures noise_amplifier_uv] \
            [dict get $figures noise_injection_uv] [dict get $figures noise_rowhalf_uv]]
        list [near [dict get $figures noise_1n_uv] [expr {sqrt($sum)}] 1e-9] \
            [expr {[dict get $figures noise_mirror_in_uv] < [dict get $figures noise_mirror_out_uv]}]
    } -result {1 1}

    test predict-table-columns {a predicted figure unlike the simulated one lands in its own column} -body {
        set figures [predicted]
        set simulated [dict merge $figures {noise_rowhalf_uv 50.0 margins {}}]
        set predictedFigures [dict merge $figures {noise_rowhalf_uv 40.0}]
        set line [lsearch -inline [drs::predict::table $predictedFigures $simulated] "*row half*"]
        lrange $line end-3 end
    } -result {40 50 -20.0 %}

    test predict-table-missing-predicted {a predicted term that is missing stops the table} -body {
        set figures [predicted]
        drs::predict::table [dict remove $figures noise_injection_uv] [dict merge $figures {margins {}}]
    } -returnCodes error -result {check: no predicted figure noise_injection_uv}

    test predict-table-missing-simulated {a simulated term that is missing stops the table} -body {
        set figures [predicted]
        drs::predict::table $figures [dict remove [dict merge $figures {margins {}}] pm_10n_deg]
    } -returnCodes error -result {check: no simulated figure pm_10n_deg}

    # A load of 10 nA with gm 0.2 uS at VGS 0.5 V: K = gm^2 / (4 I) = 1 uA/V^2
    # and VT = VGS - 2 I / gm = 0.4 V
    proc gmiLoad {} {
        dict create ID 1e-8 gm 2e-7 VGS 0.5
    }

    test predict-gmi {the GMI's detector bias by (2.10) at 10 nA and 1 nA, its input resistance and the BGMI's (2.16)} -body {
        # 1.1 - 0.4 - sqrt(1e-8 / 1e-6) = 0.6 V; at 1 nA 1.1 - 0.4 - 0.031623 = 0.668377 V
        set gmi [drs::predict::Gmi [gmiLoad] 1.1 0.8 1e-9 {} {} {1 20 4 1 nfet_01v8_lvt}]
        lmap key {k_ua_per_v2 vt_v gmi_bias_full_v gmi_bias_low_v gmi_bias_change_mv gmi_rin_kohm bgmi_bias_v} {
            format %.6g [dict get $gmi $key]
        }
    } -result {1 0.4 0.6 0.668377 -68.3772 5000 0.3}

    test predict-gmi-offset {the GMI's bias sigma is its load's Pelgrom sigma, and its gain moves by 2 sqrt(K/I) sigma} -body {
        # 5 mV um over sqrt(1 x 80 um2) = 0.559017 mV; (1 - 10 x 0.000559017)^2 - 1 = -1.11491 %
        set gmi [drs::predict::Gmi [gmiLoad] 1.1 0.8 1e-9 0.004 5.0 {1 20 4 1 nfet_01v8_lvt}]
        lmap key {gmi_bias_sigma_mv bgmi_bias_sigma_mv gmi_gain_1sigma_pct} {
            format %.6g [dict get $gmi $key]
        }
    } -result {0.559017 4 -1.11491}

    test predict-gmi-no-spread {without a measured spread the sigmas are left out, not printed as 0} -body {
        set gmi [drs::predict::Gmi [gmiLoad] 1.1 0.8 1e-9 {} {} {1 20 4 1 nfet_01v8_lvt}]
        list [dict exists $gmi gmi_bias_sigma_mv] [dict exists $gmi bgmi_bias_sigma_mv]
    } -result {0 0}

    test predict-gmi-garbled {a load with no gm fails} -body {
        drs::predict::Gmi [dict create ID 1e-8 gm 0 VGS 0.5] 1.1 0.8 1e-9 {} {} {1 20 4 1 nfet_01v8_lvt}
    } -returnCodes error -result {squareLawFit: gm must be above 0, got 0}

    test predict-gmi-table {the check's table prints the GMI block after the predicted extras, seven lines without the spread} -body {
        set figures [predicted]
        set lines [drs::predict::table $figures [dict merge $figures {margins {}}]]
        set start [lsearch $lines "plain GMI input*"]
        list [expr {$start > 0}] [llength [lrange $lines $start+1 end]]
    } -result {1 7}
}
