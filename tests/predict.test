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
