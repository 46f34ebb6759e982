# Noise bench figures

set auto_path [linsert $auto_path 0 [file dirname [file normalize [info script]]]]
package require drs

proc main {} {
    foreach name {SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set folder $::env(SIGNOFF_DIR)
    set temperature $::env(SIGNOFF_TEMP)

    # Take CINT and the swing that the deck printed
    set values [drs::ngspice::parse [file join $folder run.log]]
    foreach name {cint_pf swing_v det_current_na det_shunt_gohm} {
        if {![dict exists $values $name]} {
            error "run.log gives no $name"
        }
    }
    set cint [expr {[dict get $values cint_pf] * 1e-12}]
    set swing [dict get $values swing_v]

    # Weigh the spectra with the window and add kT/C
    set map [drs::noise::extractedGroups [file join $folder cells.spice]]
    set figures [drs::noise::figures \
        [drs::noise::readSpectra [file join $folder noise_1n.txt]] \
        [drs::noise::readSpectra [file join $folder noise_10n.txt]] \
        $map $cint $swing $temperature]

    # Add the detector's own noise to the floor
    set detector [drs::noise::detector \
        [drs::noise::readSpectra [file join $folder transfer_1n.txt] transfer] \
        [expr {[dict get $values det_current_na] * 1e-9}] \
        [expr {[dict get $values det_shunt_gohm] * 1e9}] $temperature $cint]
    set floor [expr {hypot([dict get $figures floor_1n_uv], \
        1e6 * hypot([dict get $detector shot], [dict get $detector shunt]))}]
    dict set figures det_shot_uv [expr {1e6 * [dict get $detector shot]}]
    dict set figures det_shunt_uv [expr {1e6 * [dict get $detector shunt]}]
    dict set figures floor_det_uv $floor
    dict set figures dr_det_db [drs::equations::dynamicRange $swing [expr {1e-6 * $floor}]]
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[catch main message]} {
    puts stderr "noise_post: $message"
    exit 1
}
