# Guard ring check tests

package require tcltest 2.5

namespace eval ::guardring::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build test-guard-ring]

    proc path {name} {
        variable root
        file join $root {*}[split $name /]
    }

    # Find the Python with klayout, from PYTHON_EXE or the EDA install
    proc python {} {
        set candidates {}
        if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
            lappend candidates $::env(PYTHON_EXE)
        }
        lappend candidates /opt/eda/bin/python3
        foreach candidate $candidates {
            set found [auto_execok $candidate]
            if {$found ne ""} {
                return [lindex $found 0]
            }
        }
        error "no Python found: PYTHON_EXE is unset or missing, and so is /opt/eda/bin/python3"
    }

    # Write the case layouts once for this file
    puts "guard_ring.test: writing the case layouts into $folder"
    file delete -force $folder
    variable casesFailed [catch {
        exec [python] [path tests/cases/guard_ring_cases.py] $folder 2>@1
    } casesOutput]
    foreach line [split $casesOutput \n] {
        puts "guard_ring.test: $line"
    }

    proc case {name} {
        variable folder
        variable casesFailed
        variable casesOutput
        if {$casesFailed} {
            error "case layouts were not written: $casesOutput"
        }
        file join $folder $name
    }

    # Run the check and keep its exit code and every line but the progress
    proc check {args} {
        set code 0
        if {[catch {exec [python] [path tool/guard_ring.py] {*}$args 2>@1} output options]} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                return -options $options $output
            }
        }
        set lines {}
        foreach line [split [string trim $output] \n] {
            if {$line eq "child process exited abnormally"
                    || [regexp {^guard ring: (reading |cell |\d+ cells match )} $line]} {
                continue
            }
            lappend lines $line
        }
        list $code {*}$lines
    }

    # Check single pixels
    test guard-ring-closed {a closed ring on VSS around two gates passes} -body {
        check [case ring_closed.gds]
    } -result {0 {guard ring: 1 pixels, all closed}}

    test guard-ring-gap {a 0.27 um gap between two tap shapes opens the ring} -body {
        check [case ring_gap.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: ring open at (5, 0.565) um} {guard ring: 1 of 1 pixels failed}}

    test guard-ring-gate-outside {a gate outside a closed ring is named} -body {
        check [case gate_outside.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: gate of M3 at (12, 5) um lies outside the ring}\
        {guard ring: 1 of 1 pixels failed}}

    test guard-ring-floating {a closed ring away from the VSS label fails} -body {
        check [case ring_floating.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: ring is not on VSS} {guard ring: 1 of 1 pixels failed}}

    test guard-ring-every-fault {two gaps and a floating half are all reported} -body {
        check [case ring_two_faults.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: ring open at (5, 0.565) um}\
        {bgmi_pixel at (0, 0) um: ring open at (5, 9.435) um}\
        {bgmi_pixel at (0, 0) um: ring part from (5.135, 0.315) to (9.685, 9.685) um is not on VSS}\
        {guard ring: 1 of 1 pixels failed}}

    test guard-ring-gap-1nm {a 1 nm gap between two tap shapes opens the ring} -body {
        check [case ring_1nm.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: ring open at (5, 0.565) um} {guard ring: 1 of 1 pixels failed}}

    test guard-ring-corner {tap shapes that touch only at their corners leave the ring open} -body {
        check [case ring_corner.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: ring open at (9.185, 0.815) um}\
        {bgmi_pixel at (0, 0) um: ring open at (0.815, 9.185) um} {guard ring: 1 of 1 pixels failed}}

    test guard-ring-corner-gap {a gap and two corner joints are all reported} -body {
        check [case ring_corner_gap.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: ring open at (5.135, 0.565) um}\
        {bgmi_pixel at (0, 0) um: ring open at (9.185, 0.815) um}\
        {bgmi_pixel at (0, 0) um: ring open at (0.815, 9.185) um} {guard ring: 1 of 1 pixels failed}}

    test guard-ring-nwell-strip {n-well across the ring opens it} -body {
        check [case ring_nwell_strip.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: ring open at (5, 0.565) um} {guard ring: 1 of 1 pixels failed}}

    test guard-ring-nwell {a ring under n-well is not p+ tap} -body {
        check [case ring_nwell.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: no ring, the cell holds no p+ tap} {guard ring: 1 of 1 pixels failed}}

    test guard-ring-no-implant {a ring without p+ implant is not p+ tap} -body {
        check [case ring_no_implant.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: no ring, the cell holds no p+ tap} {guard ring: 1 of 1 pixels failed}}

    test guard-ring-no-tap {a pixel without tap has no ring} -body {
        check [case no_tap.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: no ring, the cell holds no p+ tap} {guard ring: 1 of 1 pixels failed}}

    test guard-ring-no-ring {a single tap bar does not close around the gates} -body {
        check [case no_ring.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: p+ tap does not close around the gates}\
        {guard ring: 1 of 1 pixels failed}}

    test guard-ring-no-gate {a pixel without gates fails} -body {
        check [case no_gate.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: holds no gate (diff 65/20 AND poly 66/20)}\
        {guard ring: 1 of 1 pixels failed}}

    test guard-ring-no-label {a ring in a cell without a VSS label fails} -body {
        check [case no_label.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: ring is not on VSS, the cell holds no VSS label}\
        {guard ring: 1 of 1 pixels failed}}

    # Follow the tie to VSS through the upper metals
    test guard-ring-stack {a ring tied through every via to a label on met5 passes} -body {
        check [case stack.gds]
    } -result {0 {guard ring: 1 pixels, all closed}}

    test guard-ring-capm {a via3 that lands on capm does not join met3 to met4} -body {
        check [case capm.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: ring is not on VSS} {guard ring: 1 of 1 pixels failed}}

    test guard-ring-cap2m {a via4 that lands on cap2m does not join met4 to met5} -body {
        check [case cap2m.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: ring is not on VSS} {guard ring: 1 of 1 pixels failed}}

    # Pick the same ring and device whatever order they come in
    test guard-ring-most-gates-right {the hole with the gates is taken over a larger empty one on its right} -body {
        check [case most_gates_right.gds]
    } -result {0 {guard ring: 1 pixels, all closed}}

    test guard-ring-most-gates-left {the hole with the gates is taken over a larger empty one on its left} -body {
        check [case most_gates_left.gds]
    } -result {0 {guard ring: 1 pixels, all closed}}

    test guard-ring-nested-outer-first {the outer of two rings is taken, outer ring drawn first} -body {
        check [case nested_outer_first.gds]
    } -result {0 {guard ring: 1 pixels, all closed}}

    test guard-ring-nested-inner-first {the outer of two rings is taken, inner ring drawn first} -body {
        check [case nested_inner_first.gds]
    } -result {0 {guard ring: 1 pixels, all closed}}

    test guard-ring-device-m3-first {the smallest instance names the gate, device placed first} -body {
        check [case device_m3_first.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: gate of M3 at (12, 5) um lies outside the ring}\
        {guard ring: 1 of 1 pixels failed}}

    test guard-ring-device-s1-first {the smallest instance names the gate, device placed last} -body {
        check [case device_s1_first.gds]
    } -result {1 {bgmi_pixel at (0, 0) um: gate of M3 at (12, 5) um lies outside the ring}\
        {guard ring: 1 of 1 pixels failed}}

    # Check pixels placed in a tile
    test guard-ring-tile-ab {both faulty pixels are reported, pixA placed first} -body {
        check [case two_pixels_ab.gds] --cell pix*
    } -result {1 {pixA at (0, 0) um in tile: ring open at (5, 0.565) um}\
        {pixB at (20, 0) um in tile: ring is not on VSS} {guard ring: 2 of 2 pixels failed}}

    test guard-ring-tile-ba {both faulty pixels are reported, pixB placed first} -body {
        check [case two_pixels_ba.gds] --cell pix*
    } -result {1 {pixB at (0, 0) um in tile: ring is not on VSS}\
        {pixA at (20, 0) um in tile: ring open at (25, 0.565) um} {guard ring: 2 of 2 pixels failed}}

    test guard-ring-array {every element of an array is counted} -body {
        check [case tile_array.gds]
    } -result {0 {guard ring: 4 pixels, all closed}}

    test guard-ring-rotated {a gap is placed in top coordinates through a turned instance} -body {
        check [case tile_rotated.gds]
    } -result {1 {bgmi_pixel P1 at (30, 20) um in tile/R1: ring open at (29.435, 25) um}\
        {guard ring: 1 of 1 pixels failed}}

    # Stop on what cannot be checked
    test guard-ring-garbled {bytes that are not GDS are an error} -body {
        check [case garbled.gds]
    } -match glob -result {2 {guard ring: error: *garbled.gds: not a GDS file}}

    test guard-ring-empty {an empty file is an error} -body {
        check [case empty.gds]
    } -match glob -result {2 {guard ring: error: *empty.gds: not a GDS file}}

    test guard-ring-truncated {a GDS file cut short is an error} -body {
        check [case truncated.gds]
    } -match glob -result {2 {guard ring: error: *truncated.gds: *}}

    test guard-ring-missing {a file that does not exist is an error} -body {
        check [case absent.gds]
    } -match glob -result {2 {guard ring: error: *absent.gds: no such file}}

    test guard-ring-no-cell {a pattern that matches no cell is an error} -body {
        check [case ring_closed.gds] --cell pixZ
    } -result {2 {guard ring: error: no cell matches pixZ}}

    test guard-ring-usage {a missing file argument is an error} -body {
        check
    } -match glob -result {2 {guard ring: error: *}}

    # Check the pixel layout
    test guard-ring-pixel {the pixel layout has a closed ring on VSS} -setup {
        set gds [path build/layout/bgmi_pixel.gds]
        if {![file exists $gds]} {
            puts "guard_ring.test: $gds is missing, running make build/layout/bgmi_pixel.gds"
            exec make -C [path .] build/layout/bgmi_pixel.gds 2>@1
            if {![file exists $gds]} {
                error "make did not write $gds"
            }
        }
    } -body {
        check $gds
    } -result {0 {guard ring: 1 pixels, all closed}}
}
