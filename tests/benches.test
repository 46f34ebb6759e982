# Slice bench measurement tests

package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require drs

namespace eval ::bench::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rundir [file join $root build test-benches]

    # Take a bench's .control script as it stands in the deck
    proc control {bench} {
        variable root
        set channel [open [file join $root benches $bench.cir]]
        set text [read $channel]
        close $channel
        set first [string first .control $text]
        set last [string first .endc $text]
        if {$first < 0 || $last < $first} {
            error "benches/$bench.cir has no .control script"
        }
        return [string range $text $first [expr {$last + 4}]]
    }

    # Run a bench's measurements on a stand-in circuit
    proc measure {bench name netlist} {
        variable rundir
        set text "* $bench measurement test $name\n\n$netlist\n[control $bench]\n.end\n"
        drs::ngspice::run $text -dir $rundir -name $name -timeout 120
    }

    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance}
    }

    # Fit a line to the samples and return the largest distance from it in
    # percent of the first sample less the last
    proc inl {samples} {
        set count [llength $samples]
        set sumX 0.0
        set sumY 0.0
        set sumXX 0.0
        set sumXY 0.0
        for {set index 0} {$index < $count} {incr index} {
            set y [lindex $samples $index]
            set sumX [expr {$sumX + $index}]
            set sumY [expr {$sumY + $y}]
            set sumXX [expr {$sumXX + $index * $index}]
            set sumXY [expr {$sumXY + $index * $y}]
        }
        set slope [expr {($count * $sumXY - $sumX * $sumY) / ($count * $sumXX - $sumX * $sumX)}]
        set offset [expr {($sumY - $slope * $sumX) / $count}]
        set worst 0.0
        for {set index 0} {$index < $count} {incr index} {
            set distance [expr {abs([lindex $samples $index] - $offset - $slope * $index)}]
            set worst [expr {max($worst, $distance)}]
        }
        return [expr {$worst / ([lindex $samples 0] - [lindex $samples end]) * 100}]
    }

    # Ramp of 0.5 V over a 50 us window that starts at a given time, with a
    # triangular bump of a given height on one of its 21 samples
    proc ramp {start bumpAt height {step 2.5}} {
        set points [list 0 0.95 [format %.4fu $start] 0.95]
        set peak [expr {$start + $bumpAt * $step}]
        foreach time [list [expr {$peak - $step}] $peak [expr {$peak + $step}]] \
                extra [list 0 $height 0] {
            set level [expr {0.95 - 0.01 * ($time - $start) + $extra}]
            lappend points [format %.4fu $time] [format %.9f $level]
        }
        set end [expr {$start + 50.0}]
        lappend points [format %.4fu $end] [format %.9f [expr {0.95 - 0.5}]]
        return $points
    }

    # Samples of that ramp, one every step from its start
    proc samples {bumpAt height {step 2.5}} {
        set values {}
        for {set index 0} {$index < 21} {incr index} {
            set level [expr {0.95 - 0.01 * $index * $step}]
            if {$index == $bumpAt} {
                set level [expr {$level + $height}]
            }
            lappend values $level
        }
        return $values
    }

    # Stand-in for the slice: INT ramps in window 2, COL in window 3, and
    # resistors draw fixed currents from VDD and VRST
    proc rampCircuit {args} {
        set options [dict merge {
            intBump {10 0.0} colBump {10 0.0} intFirst 0.95 intSecond 0.95
            vddLoad 4meg vrstLoad 9.5meg colReset 0.8 colRead 0.35
        } $args]
        lassign [dict get $options intBump] intAt intHeight
        lassign [dict get $options colBump] colAt colHeight
        set int [ramp 60.2 $intAt $intHeight]
        lset int 1 [dict get $options intFirst]
        lset int 3 [dict get $options intSecond]
        set int [linsert $int 2 6.61u [dict get $options intFirst] 6.62u 0.95]
        set col [ramp 114.8 $colAt $colHeight 2.45]
        set col [linsert $col 2 60.14u [dict get $options colReset] 60.16u [dict get $options colReset] \
            110.19u [dict get $options colRead] 110.21u [dict get $options colRead]]
        return [join [list \
            "VINT INT 0 pwl([join $int])" \
            "VCOL COL 0 pwl([join $col])" \
            "VDD VDD 0 1.2" \
            "RDD VDD 0 [dict get $options vddLoad]" \
            "VRST VRST 0 0.95" \
            "RRST VRST 0 [dict get $options vrstLoad]"] \n]
    }

    # INL, both signs and an unequal bump off the middle
    test bench-ramp-inl-past {a bump just past 0.1 % reads as such} -body {
        set height 0.00055125
        set values [measure slice_ramp inl-past [rampCircuit intBump [list 10 $height]]]
        set expected [inl [samples 10 $height]]
        list [near [dict get $values inl_pct] $expected 0.001] [expr {$expected > 0.1}]
    } -result {1 1}

    test bench-ramp-inl-dip {a dip reads as a bump of the same size} -body {
        set values [measure slice_ramp inl-dip [rampCircuit intBump {10 -0.00055125}]]
        near [dict get $values inl_pct] [inl [samples 10 -0.00055125]] 0.001
    } -result 1

    test bench-ramp-inl-early {a bump near the start is fitted as a second computation fits it} -body {
        set values [measure slice_ramp inl-early [rampCircuit intBump {3 0.0004}]]
        near [dict get $values inl_pct] [inl [samples 3 0.0004]] 0.001
    } -result 1

    test bench-ramp-col-inl {COL's linearity is taken over window 3 alone} -body {
        set values [measure slice_ramp col-inl [rampCircuit colBump {17 0.0006} intBump {10 0.0}]]
        list [near [dict get $values col_inl_pct] [inl [samples 17 0.0006 2.45]] 0.001] \
            [near [dict get $values inl_pct] 0.0 0.001]
    } -result {1 1}

    # Swing, full scale, reset and supply current
    test bench-ramp-swing {the swing is INT at the release less INT at the read} -body {
        set values [measure slice_ramp swing [rampCircuit]]
        list [near [dict get $values swing_v] 0.5 1e-5] [near [dict get $values fs_v] 0.45 1e-5]
    } -result {1 1}

    test bench-ramp-reset-past {a release 1.1 mV off the long reset reads 1.1 mV} -body {
        set values [measure slice_ramp reset-past [rampCircuit intSecond 0.9511]]
        near [dict get $values reset_mv] 1.1 0.01
    } -result 1

    test bench-ramp-reset-below {a release 1.1 mV below reads 1.1 mV, not less} -body {
        set values [measure slice_ramp reset-below [rampCircuit intFirst 0.9511]]
        near [dict get $values reset_mv] 1.1 0.01
    } -result 1

    test bench-ramp-ipix-past {1.01 uA from VDD and VRST reads 1.01 uA} -body {
        set values [measure slice_ramp ipix-past [rampCircuit vddLoad 1.2meg vrstLoad 95meg]]
        near [dict get $values ipix_ua] 1.01 0.001
    } -result 1

    test bench-ramp-missing-node {a circuit without COL stops the bench} -body {
        set netlist [join [lsearch -all -inline -not [split [rampCircuit] \n] VCOL*] \n]
        measure slice_ramp missing-node $netlist
    } -returnCodes error -match glob -result {ngspice: *}

    # Stand-in for the slice's dc: V(IN) from a source that follows the
    # detector current and INT, and a leaky current sink on INT
    proc dcCircuit {args} {
        set options [dict merge {offset 0.0 atOne 0.0 alongInt 0.0 atMiddle 0.0 rin 2.5k leak 1e12} $args]
        set expression [format {0.8 + %s + %s * (i(vsense) - 10n) + %s * (10n - i(vsense)) / 9n + %s * (0.95 - v(int)) / 0.5 + %s * (0.25 - abs(0.7 - v(int))) / 0.25} \
            [dict get $options offset] [dict get $options rin] [dict get $options atOne] \
            [dict get $options alongInt] [dict get $options atMiddle]]
        return [join [list \
            "VCOM VCOM 0 0.8" \
            "VDET VDET 0 1.1" \
            "IDET VDET SENSE 10n" \
            "VSENSE SENSE IN 0" \
            "BIN IN 0 V=$expression" \
            "VINT INT 0 0.7" \
            "IINT INT 0 10n" \
            "RINT INT 0 [dict get $options leak]"] \n]
    }

    test bench-dc-rin {Rin is the change of V(IN) over 0.2 nA} -body {
        set values [measure slice_dc rin [dcCircuit rin 10.5k]]
        near [dict get $values rin_kohm] 10.5 1e-4
    } -result 1

    test bench-dc-bias-at-one {the error at 1 nA wins when it is the largest} -body {
        set values [measure slice_dc bias-at-one [dcCircuit offset 0.005 atOne 0.0151]]
        near [dict get $values bias_err_mv] [expr {5.0 + 15.1 - 9e-9 * 2500 * 1000}] 1e-3
    } -result 1

    test bench-dc-bias-along-int {the error along INT wins when it is the largest} -body {
        set values [measure slice_dc bias-along-int [dcCircuit offset -0.005 alongInt -0.0151]]
        near [dict get $values bias_err_mv] 20.1 1e-3
    } -result 1

    test bench-dc-bias-at-ten {the error at 10 nA and INT = 0.7 V wins when it is the largest} -body {
        set values [measure slice_dc bias-at-ten [dcCircuit atMiddle 0.0201]]
        list [near [dict get $values bias_err_mv] 20.1 1e-3] [near [dict get $values offset_mv] 20.1 1e-3]
    } -result {1 1}

    test bench-dc-bias-sign {a negative offset reads as its size} -body {
        set values [measure slice_dc bias-sign [dcCircuit offset -0.0201]]
        list [near [dict get $values bias_err_mv] [expr {20.1 + 0.0225}] 1e-3] \
            [near [dict get $values offset_mv] -20.1 1e-3]
    } -result {1 1}

    test bench-dc-iflat-past {a sink just over 0.1 % stronger at 0.95 V reads as such} -body {
        set leak 4.9e10
        set values [measure slice_dc iflat-past [dcCircuit leak $leak]]
        set low [expr {10e-9 + 0.45 / $leak}]
        set high [expr {10e-9 + 0.95 / $leak}]
        set expected [expr {abs($low / $high - 1) * 100}]
        list [near [dict get $values iflat_pct] $expected 1e-5] [expr {$expected > 0.1}]
    } -result {1 1}

    test bench-dc-missing-node {a circuit without VCOM stops the bench} -body {
        set netlist [join [lsearch -all -inline -not [split [dcCircuit] \n] VCOM*] \n]
        measure slice_dc missing-node $netlist
    } -returnCodes error -match glob -result {ngspice: *}

    test bench-control-missing {a deck with no .control script is an error} -body {
        control no-such-bench
    } -returnCodes error -match glob -result {*no-such-bench.cir*}
}
