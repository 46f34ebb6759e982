# Sizes check tests

package require tcltest 2.5
source [file join [file dirname [file dirname [file normalize [info script]]]] tool sizes.tcl]

namespace eval ::sizes::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]

    proc path {name} {
        variable root
        file join $root {*}[split $name /]
    }

    proc design {} {
        sizes::load [path design/bgmi.sizes.tcl]
    }

    # Compare a schematic with its sizes file; the cases hold their own frozen copy
    proc compareWith {spice args} {
        set sizes [design]
        if {[string match tests/cases/* $spice]} {
            set sizes [sizes::load [path tests/cases/sizes_base.sizes.tcl]]
        }
        sizes::compare $sizes [sizes::spice_devices [path $spice] bgmi_pixel] {*}$args
    }

    # Run the command line and keep its exit code and last line
    proc command {args} {
        set script [path tool/check_sizes.tcl]
        set code 0
        if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                return -options $options $output
            }
        }
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
            "child process exited abnormally"]
        list $code [lindex $lines end]
    }

    # Check views that agree
    test sizes-design-agrees {committed sizes file and schematic agree} -body {
        compareWith cells/bgmi_pixel.spice
    } -result {}

    test sizes-design-loads {committed sizes file loads with its operating values} -body {
        set sizes [design]
        list [dict size [dict get $sizes devices]] \
            [dict get $sizes operating vcom] [dict get $sizes operating window_us]
    } -result {15 0.80 50}

    test sizes-format-agrees {case, suffixes, comments and continuation lines are read} -body {
        compareWith tests/cases/sizes_format.spice
    } -result {}

    test sizes-series-instances {a series 4 device is netlisted as four instances} -body {
        lsort [lsearch -all -inline -glob \
            [dict keys [sizes::spice_devices [path cells/bgmi_pixel.spice] bgmi_pixel]] XMN1*]
    } -result {XMN1A XMN1B XMN1C XMN1D}

    # Check the tolerance
    test sizes-w-past-tolerance {W 0.11 % wide is a mismatch} -body {
        compareWith tests/cases/sizes_w_past.spice
    } -result {{MA1: XMA1 W 0.42047 um, sizes has 0.42 um}}

    test sizes-w-inside-tolerance {W 0.09 % wide passes} -body {
        compareWith tests/cases/sizes_w_inside.spice
    } -result {}

    test sizes-tolerance-argument {a wider tolerance accepts W 0.11 % wide} -body {
        compareWith tests/cases/sizes_w_past.spice 0.002
    } -result {}

    test sizes-tolerance-garbled {a tolerance that is not a number is an error} -body {
        compareWith cells/bgmi_pixel.spice wide
    } -returnCodes error -result {tolerance "wide" is not a non-negative number}

    # Check each kind of mismatch
    test sizes-l-changed {a changed L is a mismatch} -body {
        compareWith tests/cases/sizes_l_changed.spice
    } -result {{MN3: XMN3 L 2.5 um, sizes has 2 um}}

    test sizes-series-short {a series stack with one device left out} -body {
        compareWith tests/cases/sizes_series_short.spice
    } -result {{MN2: 3 series instances in schematic, sizes has 4, missing XMN2D}}

    test sizes-extra-device {a device the sizes file does not list} -body {
        compareWith tests/cases/sizes_extra.spice
    } -result {{XMX1: sky130_fd_pr__nfet_01v8_lvt in schematic, not in sizes file}}

    test sizes-device-missing {a device the schematic does not hold} -body {
        set devices [sizes::spice_devices [path cells/bgmi_pixel.spice] bgmi_pixel]
        sizes::compare [design] [dict remove $devices XMSEL]
    } -result {{MSEL: missing from schematic, no XMSEL}}

    test sizes-kind-and-nf {a changed kind and finger count} -body {
        set sizes [design]
        dict set sizes devices MSEL kind pfet_01v8_lvt
        dict set sizes devices MSF nf 2
        sizes::compare $sizes [sizes::spice_devices [path cells/bgmi_pixel.spice] bgmi_pixel]
    } -result {{MSF: XMSF nf 1, sizes has 2} {MSEL: XMSEL is pfet_01v8, sizes has pfet_01v8_lvt}}

    # Reject sizes files that cannot be read
    test sizes-file-missing {a missing sizes file is an error} -body {
        sizes::load [path tests/cases/sizes_absent.sizes.tcl]
    } -returnCodes error -match glob -result {*sizes_absent.sizes.tcl: no such file}

    test sizes-file-garbled {a sizes file with a syntax error} -body {
        sizes::load [path tests/cases/sizes_garbled.sizes.tcl]
    } -returnCodes error -match glob \
        -result {*sizes_garbled.sizes.tcl:7: command not complete*}

    test sizes-w-not-number {a sizes file with a W that is not a number} -body {
        sizes::load [path tests/cases/sizes_bad_w.sizes.tcl]
    } -returnCodes error -match glob \
        -result {*sizes_bad_w.sizes.tcl: device MA3 has w "0.4a2", not a positive number}

    test sizes-series-zero {a sizes file with series 0} -body {
        sizes::load [path tests/cases/sizes_series_zero.sizes.tcl]
    } -returnCodes error -match glob \
        -result {*sizes_series_zero.sizes.tcl: device MN2 has series "0", not a positive integer}

    test sizes-no-window {a sizes file without window_us} -body {
        sizes::load [path tests/cases/sizes_no_window.sizes.tcl]
    } -returnCodes error -match glob -result {*sizes_no_window.sizes.tcl: operating has no window_us}

    test sizes-no-variable {a sizes file that does not set sizes} -body {
        sizes::load [path tests/cases/sizes_no_variable.sizes.tcl]
    } -returnCodes error -match glob \
        -result {*sizes_no_variable.sizes.tcl: does not set the variable sizes}

    test sizes-safe {a sizes file cannot open files} -body {
        sizes::load [path tests/cases/sizes_unsafe.sizes.tcl]
    } -returnCodes error -match glob -result {*sizes_unsafe.sizes.tcl:7: invalid command name "open"}

    # Reject schematics that cannot be read
    test sizes-spice-missing {a missing schematic is an error} -body {
        sizes::spice_devices [path tests/cases/sizes_absent.spice] bgmi_pixel
    } -returnCodes error -match glob -result {*sizes_absent.spice: no such file}

    test sizes-value-garbled {a schematic with a W that is not a number} -body {
        sizes::spice_devices [path tests/cases/sizes_garbled_value.spice] bgmi_pixel
    } -returnCodes error -match glob \
        -result {*sizes_garbled_value.spice:8: XMA3 w "0.4x2" is not a number}

    test sizes-subckt-missing {a subcircuit the schematic does not define} -body {
        sizes::spice_devices [path cells/bgmi_pixel.spice] bgmi_pix
    } -returnCodes error -match glob -result {*bgmi_pixel.spice: no subcircuit bgmi_pix}

    # Check the row half's group
    test sizes-rowhalf-agrees {committed row half schematic agrees with its group} -body {
        sizes::compare [design] [sizes::spice_devices [path cells/bgmi_rowhalf.spice] bgmi_rowhalf] \
            0.001 rowhalf
    } -result {}

    test sizes-rowhalf-is-not-pixel {the row half's schematic does not pass as the pixel's group} -body {
        expr {[llength [sizes::compare [design] \
            [sizes::spice_devices [path cells/bgmi_rowhalf.spice] bgmi_rowhalf]]] > 0}
    } -result 1

    test sizes-group-missing {a group the sizes file does not hold is an error} -body {
        sizes::compare [sizes::load [path tests/cases/sizes_base.sizes.tcl]] {} 0.001 rowhalf
    } -returnCodes error -result {sizes has no rowhalf}

    test sizes-command-subckt-unknown {the command stops on a subcircuit with no group} -body {
        command [path design/bgmi.sizes.tcl] [path cells/bgmi_pixel.spice] bgmi_tile
    } -result {2 {sizes: error: no sizes group for subcircuit bgmi_tile}}

    # Run the command line
    test sizes-command-agrees {the command passes the committed views} -body {
        command [path design/bgmi.sizes.tcl] [path cells/bgmi_pixel.spice] bgmi_pixel
    } -result {0 {sizes: 15 devices agree}}

    test sizes-command-mismatch {the command fails on a W past the tolerance} -body {
        command [path tests/cases/sizes_base.sizes.tcl] [path tests/cases/sizes_w_past.spice] bgmi_pixel
    } -result {1 {sizes: 1 mismatches}}

    test sizes-command-error {the command stops on a garbled sizes file} -body {
        command [path tests/cases/sizes_garbled.sizes.tcl] [path cells/bgmi_pixel.spice] bgmi_pixel
    } -match glob -result {2 {sizes: error: *sizes_garbled.sizes.tcl:7: *}}
}
