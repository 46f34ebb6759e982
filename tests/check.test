# Check deck measurement tests

package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require drs

namespace eval ::check::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable rundir [file join $root build test-check]
    file delete -force $rundir
    puts "check.test: running the check measurements on stand-in circuits in $rundir"

    # Run measurement blocks on a stand-in circuit
    proc measure {name netlist args} {
        variable rundir
        set text [drs::ngspice::deck "check measurement test $name" $netlist [join $args \n\n]]
        drs::ngspice::run $text -dir $rundir -name $name -timeout 120
    }

    proc near {value expected tolerance} {
        expr {abs($value - $expected) <= $tolerance}
    }

    # Stand-in for the slice with INT held: V(IN) sits on a resistor from
    # VCOM plus an offset, and a current-controlled source copies the
    # detector current onto INT next to a load resistor
    proc dcCircuit {args} {
        set options [dict merge {gain 1.0 rin 2.5k offset 0 load 1e15} $args]
        join [list \
            "VCOM VCOM 0 0.8" \
            "VOFF OFF VCOM [dict get $options offset]" \
            "VDET VDET 0 1.1" \
            "IDET VDET SENSE dc 10n ac 1" \
            "VSENSE SENSE IN 0" \
            "RIN IN OFF [dict get $options rin]" \
            "VINT INT 0 0.7" \
            "FMIR INT 0 VSENSE [dict get $options gain]" \
            "RLOAD INT 0 [dict get $options load]"] \n
    }

    # Operating point, input resistance and flatness
    test check-mirror-gain {the mirror gain is the INT current over the detector current} -body {
        set values [measure gain [dcCircuit gain 0.97] [drs::check::operating {}]]
        near [dict get $values mirror_gain] 0.97 1e-5
    } -result 1

    test check-bias-sign {a V(IN) below VCOM reads as the size of the error} -body {
        set values [measure bias [dcCircuit offset -5m] [drs::check::operating {}]]
        near [dict get $values bias_err_mv] [expr {5.0 - 10e-9 * 2500 * 1000}] 1e-4
    } -result 1

    test check-rin {Rin is the change of V(IN) over 0.2 nA} -body {
        set values [measure rin [dcCircuit rin 3.7k] [drs::check::resistance]]
        near [dict get $values rin_kohm] 3.7 1e-4
    } -result 1

    test check-iflat {a resistor on INT changes the current by its share at 0.95 V} -body {
        set values [measure iflat [dcCircuit load 1G] [drs::check::flatness]]
        set low [expr {10e-9 + 0.45 / 1e9}]
        set high [expr {10e-9 + 0.95 / 1e9}]
        near [dict get $values iflat_pct] [expr {($high - $low) / $high * 100}] 1e-4
    } -result 1

    # Peaking of a second-order current transfer: IN holds a capacitor and
    # feeds INT through a series inductor and resistor
    proc rlcCircuit {zeta} {
        set omega [expr {2 * acos(-1) * 10e3}]
        set capacitance 1e-9
        set inductance [expr {1 / ($omega * $omega * $capacitance)}]
        set resistance [expr {2 * $zeta * sqrt($inductance / $capacitance)}]
        join [list \
            "VDET VDET 0 1.1" \
            "IDET VDET IN dc 10n ac 1" \
            "CIN IN 0 $capacitance" \
            "LIN IN MID $inductance" \
            "RIN MID INT $resistance" \
            "VINT INT 0 0.7"] \n
    }

    proc peakingByHand {zeta} {
        expr {20 * log10(1 / (2 * $zeta * sqrt(1 - $zeta * $zeta)))}
    }

    test check-peaking {the peaking of a zeta = 0.3 transfer is its hand value at both currents} -body {
        set values [measure peaking [rlcCircuit 0.3] [drs::check::peaking]]
        set expected [peakingByHand 0.3]
        puts "check.test: peaking [dict get $values peaking_1n_db] dB, by hand $expected dB"
        list [near [dict get $values peaking_1n_db] $expected 0.01] \
            [near [dict get $values peaking_10n_db] $expected 0.01]
    } -result {1 1}

    test check-peaking-flat {a transfer without a peak reads 0 dB} -body {
        set values [measure peaking-flat [rlcCircuit 0.9] [drs::check::peaking]]
        near [dict get $values peaking_1n_db] 0.0 1e-4
    } -result 1

    # Noise of a resistor on INT: its white current noise 4kT/R over the
    # window gives a charge variance of S T / 2
    test check-noise-white {the noise of a resistor's current over the window is sqrt(S T / 2) / C} -body {
        set netlist [join [list \
            "VDET VDET 0 1.1" \
            "IDET VDET IN dc 1n ac 1" \
            "RIN IN 0 1k noisy=0" \
            "VINT INT 0 0.7" \
            "RLOAD INT 0 1meg" \
            "CINT INT 0 1p" \
            "HSENSE ISENSE 0 VINT 1"] \n]
        set values [measure noise $netlist [drs::check::noise]]
        set density [expr {4 * 1.380649e-23 * 300.15 / 1e6}]
        set expected [expr {sqrt($density * 50e-6 / 2) / 1e-12 * 1e6}]
        puts "check.test: noise [dict get $values noise_1n_uv] uV, by hand $expected uV"
        list [near [dict get $values cint_pf] 1.0 1e-5] \
            [near [dict get $values noise_1n_uv] $expected [expr {3e-4 * $expected}]]
    } -result {1 1}

    # Swing of a 10 nA current on 1 pF, released by the bench's own reset
    test check-swing {10 nA on 1 pF drops 0.5 V over the window} -body {
        set netlist [join [list \
            "VRST VRST 0 0.95" \
            [drs::check::reset] \
            "SRST INT VRST 0 RSTB reset" \
            ".model reset sw vt=-0.6 ron=1k roff=1e16" \
            "IINT INT 0 10n" \
            "CINT INT 0 1p"] \n]
        set values [measure swing $netlist [drs::check::swing]]
        near [dict get $values swing_v] 0.5 1e-5
    } -result 1

    test check-swing-no-int {a circuit without INT stops the swing} -body {
        measure swing-no-int "VRST VRST 0 0.95\nRRST VRST 0 1k" [drs::check::swing]
    } -returnCodes error -match glob -result {ngspice: *}

    # Saturation margins of one nfet and one pfet, against the VDS and VDSAT
    # that each device prints. The printed VDS is that of the intrinsic
    # device, a few tens of microvolts short of the sources' own at these
    # currents, so it is held to them within 1 mV.
    test check-margins {a margin is VDS less VDSAT, for an nfet and a pfet} -body {
        set paths {
            n m.xn.msky130_fd_pr__nfet_01v8_lvt
            p m.xp.msky130_fd_pr__pfet_01v8_lvt
        }
        set netlist [join [list \
            ".lib [drs::ngspice::library] tt" \
            ".temp 27" \
            "VDN DN 0 0.3" \
            "VGN GN 0 0.5" \
            "XN DN GN 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1" \
            "VSP SP 0 1.2" \
            "VDP DP 0 0.75" \
            "VGP GP 0 0.65" \
            "XP DP GP SP SP sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1"] \n]
        set control [list op [drs::check::margins $paths]]
        foreach {device path} $paths {
            foreach parameter {vds vdsat} {
                lappend control "let value = @$path\[$parameter\]" \
                    "echo \"${parameter}_$device = \$&value\""
            }
        }
        set values [measure margins $netlist {*}$control]
        puts "check.test: margins n [dict get $values margin_n] V, p [dict get $values margin_p] V"
        set result {}
        foreach device {n p} drop {0.3 0.45} {
            set vds [dict get $values vds_$device]
            set vdsat [dict get $values vdsat_$device]
            lappend result [near [dict get $values margin_$device] [expr {abs($vds) - abs($vdsat)}] 1e-5] \
                [near [expr {abs($vds)}] $drop 1e-3] [expr {abs($vdsat) > 0.02}]
        }
        return $result
    } -result {1 1 1 1 1 1}

    # Instance paths from the pixel schematic
    test check-instances {every pixel device gets its path and model} -body {
        variable root
        set paths [drs::check::instances $root]
        list [llength [dict keys $paths]] [dict get $paths MI] [dict get $paths MN2D]
    } -result {18 m.xdut.xpix.xmi.msky130_fd_pr__pfet_01v8_lvt m.xdut.xpix.xmn2d.msky130_fd_pr__nfet_01v8_lvt}

    test check-instances-missing {a pixel without MA3 is an error} -setup {
        variable root
        variable rundir
        set fake [file join $rundir fake-root]
        file mkdir [file join $fake cells]
        set channel [open [file join $root cells bgmi_pixel.spice]]
        set text [read $channel]
        close $channel
        set channel [open [file join $fake cells bgmi_pixel.spice] w]
        puts -nonewline $channel [regsub -line {^XMA3 .*$} $text {}]
        close $channel
    } -body {
        drs::check::instances $fake
    } -cleanup {
        file delete -force $fake
    } -returnCodes error -result "check: no device XMA3 in [file join $rundir fake-root cells bgmi_pixel.spice]"

    # Decks: one model load at the corner and its temperature, the cells by
    # absolute path and a title line
    test check-decks {each deck loads the models once, at the corner's temperature} -body {
        variable root
        set result {}
        dict for {name text} [drs::check::decks ss -root $root] {
            set lines [split $text \n]
            lappend result $name [string match "* BGMI slice check, ss*" [lindex $lines 0]] \
                [lsearch -all -inline -glob $lines .lib*] [lsearch -all -inline -glob $lines .temp*] \
                [llength [lsearch -all -glob $lines ".include [file join $root cells]/*.spice"]] \
                [llength [lsearch -all -exact $lines "VDD VDD 0 1.2"]]
        }
        return $result
    } -result [list held 1 [list ".lib [drs::ngspice::library] ss"] {{.temp 85}} 3 1 \
        swing 1 [list ".lib [drs::ngspice::library] ss"] {{.temp 85}} 3 1]

    test check-decks-corner {an unknown corner is an error} -body {
        drs::check::decks nokit
    } -returnCodes error -match glob -result {unknown corner "nokit"*}

    test check-decks-option {an option other than -root is an error} -body {
        drs::check::decks tt -dir build
    } -returnCodes error -result {check: use drs::check::decks corner ?-root DIR?}

    # A missing figure stops the run and names the deck
    test check-missing-figure {a deck that does not print iflat_pct fails, naming the deck} -body {
        set values [measure missing [dcCircuit] [drs::check::operating {}] [drs::check::resistance]]
        drs::check::figures held $values {mirror_gain rin_kohm iflat_pct}
    } -returnCodes error -result {check: deck held gave no iflat_pct}

    test check-figure-not-number {a figure that is not a number fails} -body {
        drs::check::figures held {rin_kohm abc} rin_kohm
    } -returnCodes error -result {check: deck held gave rin_kohm = abc, not a number}

    # The slice schematic at tt
    test check-slice-tt {every figure of the slice at tt is there and plausible} -body {
        variable rundir
        set start [clock milliseconds]
        set figures [drs::check::simulate tt [file join $rundir slice]]
        puts "check.test: slice at tt in [expr {([clock milliseconds] - $start) / 1000.0}] s"
        dict for {name value} $figures {
            puts "check.test:   $name = $value"
        }
        set ranges {
            mirror_gain {0.95 1.05} rin_kohm {0 10} bias_err_mv {0 20} iflat_pct {0 1}
            swing_v {0.3 0.7} peaking_1n_db {0 3} peaking_10n_db {0 3} noise_1n_uv {20 1000}
            aout_v {0 1.2} din_v {0 1.2} vz_v {0 1.2}
        }
        set wrong {}
        dict for {name range} $ranges {
            lassign $range low high
            set value [dict get $figures $name]
            if {$value < $low || $value > $high} {
                lappend wrong $name $value
            }
        }
        dict for {device margin} [dict get $figures margins] {
            if {abs($margin) > 1.2} {
                lappend wrong $device $margin
            }
        }
        list [lsort [dict keys $figures]] [lsort [dict keys [dict get $figures margins]]] $wrong
    } -result [list [lsort {mirror_gain rin_kohm bias_err_mv iflat_pct swing_v peaking_1n_db
        peaking_10n_db noise_1n_uv aout_v din_v vz_v margins}] \
        [lsort {MI MA1 MA2A MA2B MA3 MA4 MA5A MA5B MN1A MN1B MN1C MN1D MN2A MN2B MN2C MN2D MN3 MN4}] {}]

}
