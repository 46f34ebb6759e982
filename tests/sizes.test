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

    # Compare a small case schematic with the named devices of the frozen sizes file
    proc compareSome {spice names args} {
        set sizes [sizes::load [path tests/cases/sizes_base.sizes.tcl]]
        dict set sizes devices [dict filter [dict get $sizes devices] script {name device} {
            expr {$name in $names}
        }]
        sizes::compare $sizes [sizes::spice_devices [path $spice] bgmi_pixel] {*}$args
    }

    # Read the pixel cell of a case schematic
    proc spice {name} {
        sizes::spice_devices [path tests/cases/$name] bgmi_pixel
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
    } -result {16 0.80 50}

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

    test sizes-w-narrow-past-tolerance {W 0.11 % narrow is a mismatch} -body {
        compareSome tests/cases/sizes_w_narrow.spice MA1
    } -result {{MA1: XMA1 W 0.41953 um, sizes has 0.42 um}}

    test sizes-l-inside-tolerance {L 0.09 % long passes} -body {
        compareSome tests/cases/sizes_l_inside.spice MA1
    } -result {}

    test sizes-l-past-tolerance {L 0.11 % long is a mismatch} -body {
        compareSome tests/cases/sizes_l_past.spice MA1
    } -result {{MA1: XMA1 L 8.009 um, sizes has 8 um}}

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
        dict set sizes devices MSPU kind pfet_01v8_lvt
        dict set sizes devices MSF nf 2
        sizes::compare $sizes [sizes::spice_devices [path cells/bgmi_pixel.spice] bgmi_pixel]
    } -result {{MSF: XMSF nf 1, sizes has 2} {MSPU: XMSPU is pfet_01v8, sizes has pfet_01v8_lvt}}

    test sizes-multiplier {an instance with m=2 is a mismatch} -body {
        compareSome tests/cases/sizes_multiplier.spice MA1
    } -result {{MA1: XMA1 has m=2, sizes has no multiplier}}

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

    test sizes-w-zero {a sizes file with a W of 0} -body {
        sizes::load [path tests/cases/sizes_w_zero.sizes.tcl]
    } -returnCodes error -match glob \
        -result {*sizes_w_zero.sizes.tcl: device MA3 has w "0", not a positive number}

    test sizes-l-negative {a sizes file with an L of -1} -body {
        sizes::load [path tests/cases/sizes_l_negative.sizes.tcl]
    } -returnCodes error -match glob \
        -result {*sizes_l_negative.sizes.tcl: device MA1 has l "-1", not a positive number}

    test sizes-series-zero {a sizes file with series 0} -body {
        sizes::load [path tests/cases/sizes_series_zero.sizes.tcl]
    } -returnCodes error -match glob \
        -result {*sizes_series_zero.sizes.tcl: device MN2 has series "0", not a positive integer}

    test sizes-series-above-letters {a sizes file with series 27, past the letters A to Z} -body {
        sizes::load [path tests/cases/sizes_series_27.sizes.tcl]
    } -returnCodes error -match glob \
        -result {*sizes_series_27.sizes.tcl: device MN1 has series above 26}

    test sizes-unknown-key {a sizes file with a device key the check does not know} -body {
        sizes::load [path tests/cases/sizes_unknown_key.sizes.tcl]
    } -returnCodes error -match glob \
        -result {*sizes_unknown_key.sizes.tcl: device MA1 has unknown key m}

    test sizes-no-kind {a sizes file with a device that has no kind} -body {
        sizes::load [path tests/cases/sizes_no_kind.sizes.tcl]
    } -returnCodes error -match glob -result {*sizes_no_kind.sizes.tcl: device MA1 has no kind}

    test sizes-no-w {a sizes file with a device that has no W} -body {
        sizes::load [path tests/cases/sizes_no_w.sizes.tcl]
    } -returnCodes error -match glob -result {*sizes_no_w.sizes.tcl: device MA1 has no w}

    test sizes-no-l {a sizes file with a device that has no L} -body {
        sizes::load [path tests/cases/sizes_no_l.sizes.tcl]
    } -returnCodes error -match glob -result {*sizes_no_l.sizes.tcl: device MA1 has no l}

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

    test sizes-not-x {a schematic with an M device} -body {
        spice sizes_not_x.spice
    } -returnCodes error -match glob \
        -result {*sizes_not_x.spice:4: MA1 is not an X instance, only sky130_fd_pr__ devices can be checked}

    test sizes-other-model {a schematic with a model outside the PDK} -body {
        spice sizes_other_model.spice
    } -returnCodes error -match glob \
        -result {*sizes_other_model.spice:4: XMA1 has model nokit_nfet_01v8_lvt, not a sky130_fd_pr__ device}

    test sizes-no-ends {a schematic whose cell has no .ends} -body {
        spice sizes_no_ends.spice
    } -returnCodes error -match glob -result {*sizes_no_ends.spice: subcircuit bgmi_pixel has no .ends}

    test sizes-named-twice {a schematic with one instance name twice, in two cases} -body {
        spice sizes_named_twice.spice
    } -returnCodes error -match glob -result {*sizes_named_twice.spice:5: XMA1 appears twice}

    test sizes-continuation-first {a continuation line ahead of any statement} -body {
        spice sizes_continuation_first.spice
    } -returnCodes error -match glob \
        -result {*sizes_continuation_first.spice:3: continuation line with nothing to continue}

    test sizes-param-inside {a .param line inside the cell is an error} -body {
        spice sizes_param.spice
    } -returnCodes error -match glob \
        -result {*sizes_param.spice:4: .param inside subcircuit bgmi_pixel cannot be checked}

    test sizes-include-inside {a .include line inside the cell is an error} -body {
        spice sizes_include.spice
    } -returnCodes error -match glob \
        -result {*sizes_include.spice:5: .include inside subcircuit bgmi_pixel cannot be checked}

    test sizes-nested-subckt {a subcircuit nested inside the cell is an error} -body {
        spice sizes_nested.spice
    } -returnCodes error -match glob \
        -result {*sizes_nested.spice:5: subcircuit bgmi_extra nested inside bgmi_pixel cannot be checked}

    test sizes-defined-twice {a schematic that defines the cell twice} -body {
        spice sizes_defined_twice.spice
    } -returnCodes error -match glob \
        -result {*sizes_defined_twice.spice:7: subcircuit bgmi_pixel defined again, first at line 3}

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
    } -result {0 {sizes: 16 devices agree}}

    test sizes-command-mismatch {the command fails on a W past the tolerance} -body {
        command [path tests/cases/sizes_base.sizes.tcl] [path tests/cases/sizes_w_past.spice] bgmi_pixel
    } -result {1 {sizes: 1 mismatches}}

    test sizes-command-error {the command stops on a garbled sizes file} -body {
        command [path tests/cases/sizes_garbled.sizes.tcl] [path cells/bgmi_pixel.spice] bgmi_pixel
    } -match glob -result {2 {sizes: error: *sizes_garbled.sizes.tcl:7: *}}

    test sizes-command-param {the command stops on a .param line inside the cell} -body {
        command [path tests/cases/sizes_base.sizes.tcl] [path tests/cases/sizes_param.spice] bgmi_pixel
    } -match glob -result {2 {sizes: error: *sizes_param.spice:4: .param inside subcircuit*}}
}
