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

    # Run them and keep the run folder for the files that the deck wrote
    proc measureKept {name netlist args} {
        variable rundir
        set text [drs::ngspice::deck "check measurement test $name" $netlist [join $args \n\n]]
        set values [drs::ngspice::run $text -dir $rundir -name $name -timeout 120 -keep 1]
        list $values $drs::ngspice::folder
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
    variable whiteNetlist [join [list \
        "VDET VDET 0 1.1" \
        "IDET VDET IN dc 1n ac 1" \
        "RIN IN 0 1k noisy=0" \
        "VINT INT 0 0.7" \
        "RLOAD INT 0 1meg" \
        "CINT INT 0 1p" \
        "HSENSE ISENSE 0 VINT 1"] \n]

    test check-noise-white {the noise of a resistor's current over the window is sqrt(S T / 2) / C, and kT/C that of CINT} -body {
        variable whiteNetlist
        lassign [measureKept noise $whiteNetlist [drs::check::noise onoise_rload]] values folder
        set cint [expr {[dict get $values cint_pf] * 1e-12}]
        set figures [drs::check::noiseFigures [file join $folder noise_1n.txt] $cint 27 \
            {onoise_rload load} load]
        set density [expr {4 * 1.380649e-23 * 300.15 / 1e6}]
        set expected [expr {sqrt($density * 50e-6 / 2) / 1e-12 * 1e6}]
        puts "check.test: noise [dict get $figures noise_1n_uv] uV, by hand $expected uV"
        list [near [dict get $values cint_pf] 1.0 1e-5] \
            [near [dict get $figures noise_1n_uv] $expected [expr {3e-4 * $expected}]] \
            [near [dict get $figures noise_load_uv] $expected [expr {3e-4 * $expected}]] \
            [near [dict get $figures ktc_uv] 64.37 0.01]
    } -result {1 1 1 1}

    test check-noise-failed-run {a vector that ngspice does not have fails the run, not the sum} -body {
        variable whiteNetlist
        measure noise-failed $whiteNetlist [drs::check::noise onoise.m.xdut.xpix.xmi.msky130_fd_pr__pfet_01v8_lvt]
    } -returnCodes error -match glob -result {ngspice: *no such vector*}

    test check-noise-missing {a run folder without spectra fails} -body {
        variable rundir
        drs::check::noiseFigures [file join $rundir nowhere noise_1n.txt] 1e-12 27 {} {}
    } -returnCodes error -result "noise: no spectra at [file join $rundir nowhere noise_1n.txt]"

    # Spectra of two devices, 1 and 2 fA/sqrt(Hz), with the total written
    # as given
    proc spectra {name total {row {}}} {
        variable rundir
        file mkdir $rundir
        set path [file join $rundir $name.txt]
        set channel [open $path w]
        puts $channel "frequency onoise_spectrum onoise.m.xdut.xpix.xma1.msky130_fd_pr__nfet_01v8_lvt onoise.m.xdut.xrh.xmrep.msky130_fd_pr__nfet_01v8_lvt"
        foreach frequency {1 1e2 1e4 1e6 1e8} {
            puts $channel "$frequency $total 1e-15 2e-15"
        }
        if {$row ne ""} {
            puts $channel $row
        }
        close $channel
        return $path
    }
    variable devices {
        onoise.m.xdut.xpix.xma1.msky130_fd_pr__nfet_01v8_lvt amplifier
        onoise.m.xdut.xrh.xmrep.msky130_fd_pr__nfet_01v8_lvt rowhalf
    }

    test check-noise-groups {each group is its devices' noise, 1 fA and 2 fA over the window on 1 pF} -body {
        variable devices
        set figures [drs::check::noiseFigures [spectra groups [expr {sqrt(5) * 1e-15}]] 1e-12 27 \
            $devices {amplifier rowhalf}]
        set white [expr {sqrt(50e-6 / 2) * 1e-15 / 1e-12 * 1e6}]
        list [near [dict get $figures noise_amplifier_uv] $white [expr {2e-3 * $white}]] \
            [near [dict get $figures noise_rowhalf_uv] [expr {2 * $white}] [expr {4e-3 * $white}]] \
            [near [dict get $figures noise_1n_uv] [expr {sqrt(5) * $white}] [expr {5e-3 * $white}]]
    } -result {1 1 1}

    test check-noise-sum {groups that do not add up to the total fail} -body {
        variable devices
        drs::check::noiseFigures [spectra sum 3e-15] 1e-12 27 $devices {amplifier rowhalf}
    } -returnCodes error -match glob -result {noise: the groups of * add up to *, the total is *}

    test check-noise-zero {a total of zero fails rather than giving 0 uV} -body {
        variable rundir
        file mkdir $rundir
        set path [file join $rundir zero.txt]
        set channel [open $path w]
        puts $channel "frequency onoise_spectrum"
        foreach frequency {1 1e4 1e8} {
            puts $channel "$frequency 0"
        }
        close $channel
        drs::check::noiseFigures $path 1e-12 27 {} {}
    } -returnCodes error -match glob -result {noise: the groups of * add up to 0, the total is 0}

    test check-noise-unmapped {a device that no group holds fails} -body {
        drs::check::noiseFigures [spectra unmapped [expr {sqrt(5) * 1e-15}]] 1e-12 27 \
            {onoise.m.xdut.xpix.xma1.msky130_fd_pr__nfet_01v8_lvt amplifier} amplifier
    } -returnCodes error -match glob -result {check: * holds onoise.m.xdut.xrh.xmrep.msky130_fd_pr__nfet_01v8_lvt, which is in no noise group}

    test check-noise-group-missing {a required group without a device fails} -body {
        variable devices
        drs::check::noiseFigures [spectra group-missing [expr {sqrt(5) * 1e-15}]] 1e-12 27 \
            $devices {amplifier rowhalf injection}
    } -returnCodes error -match glob -result {check: * holds no vector of the noise group injection}

    test check-noise-short-row {a spectra file cut off in a row fails} -body {
        variable devices
        drs::check::noiseFigures [spectra short [expr {sqrt(5) * 1e-15}] "1e9 2e-15"] 1e-12 27 \
            $devices {amplifier rowhalf}
    } -returnCodes error -match glob -result {noise: * line 7 has 2 values, the header names 4}

    # Noise groups of the slice schematic
    test check-transistors {every transistor of the slice has its vector and group} -body {
        variable root
        set map [drs::check::transistors $root]
        set result [dict size $map]
        foreach {device model} {
            xpix.xmi pfet_01v8_lvt xpix.xmn1a nfet_01v8_lvt xpix.xmn3 nfet_01v8_lvt
            xpix.xmn2d nfet_01v8_lvt xpix.xmn4 nfet_01v8_lvt xpix.xma1 nfet_01v8_lvt
            xpix.xma4 nfet_01v8_lvt xpix.xmrs pfet_01v8_lvt xpix.xmsel nfet_03v3_nvt
            xrh.xmrep nfet_01v8_lvt xrh.xmsink nfet_g5v0d10v5
        } {
            lappend result [dict get $map onoise.m.xdut.$device.msky130_fd_pr__$model]
        }
        return $result
    } -result {45 injection mirror_in mirror_in mirror_out mirror_out amplifier amplifier reset follower rowhalf rowhalf}

    # Loop broken at MI's gate
    test check-probed-pixel {MI's gate moves to GMI, joined to AOUT by the probe} -body {
        variable root
        set lines [split [drs::check::probedPixel $root] \n]
        list [lsearch -inline -glob $lines "XMI *"] [lsearch -all -inline -glob $lines "?PROBE *"] \
            [lindex [lsearch -all -inline -glob $lines ".ends*"] end]
    } -result {{XMI DIN GMI IN IN sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1} {{VPROBE GMI AOUT dc 0 ac 0} {IPROBE 0 AOUT dc 0 ac 0}} {.ends bgmi_pixel}}

    test check-probed-pixel-missing {a pixel whose MI does not take its gate from AOUT is an error} -setup {
        variable root
        variable rundir
        set fake [file join $rundir fake-mi]
        file mkdir [file join $fake cells]
        set channel [open [file join $root cells bgmi_pixel.spice]]
        set text [read $channel]
        close $channel
        set channel [open [file join $fake cells bgmi_pixel.spice] w]
        puts -nonewline $channel [regsub -line {^XMI DIN AOUT } $text {XMI DIN AOUTB }]
        close $channel
    } -body {
        drs::check::probedPixel $fake
    } -cleanup {
        file delete -force $fake
    } -returnCodes error -match glob -result {check: * does not hold exactly one line that matches ^(XMI*}

    # Stand-in loop of two poles, K / ((1 + s/p1) (1 + s/p2)) with K = 1000,
    # p1 at 10 Hz and p2 at 5 kHz, made of two transconductors, broken
    # between AOUT and GMI as in the pixel. RG loads GMI as MI's gate does,
    # so that the injected current has somewhere to go.
    test check-loop {the loop gain's crossover and phase margin are those of the two poles} -body {
        set netlist [join [list \
            ".subckt pixel" \
            "G1 0 N1 GMI 0 1m" \
            "RG GMI 0 1G" \
            "R1 N1 0 10k" \
            "C1 N1 0 [expr {1 / (2 * acos(-1) * 10 * 10e3)}]" \
            "G2 AOUT 0 N1 0 10m" \
            "R2 AOUT 0 10k" \
            "C2 AOUT 0 [expr {1 / (2 * acos(-1) * 5e3 * 10e3)}]" \
            "VPROBE GMI AOUT dc 0 ac 0" \
            "IPROBE 0 AOUT dc 0 ac 0" \
            ".ends pixel" \
            ".subckt slice" \
            "XPIX pixel" \
            ".ends slice" \
            "XDUT slice" \
            "IDET 0 IN dc 1n ac 0" \
            "RIN IN 0 1k" \
            "VINT INT 0 0.7"] \n]
        set values [measure loop $netlist [drs::check::loop]]

        # Solve |T| = 1 by bisection
        set low 1.0
        set high 1e6
        for {set step 0} {$step < 100} {incr step} {
            set f [expr {sqrt($low * $high)}]
            set gain [expr {1000 / hypot(1, $f / 10.0) / hypot(1, $f / 5e3)}]
            if {$gain > 1} {set low $f} else {set high $f}
        }
        set margin [expr {180 - (atan($f / 10.0) + atan($f / 5e3)) * 180 / acos(-1)}]
        puts [format "check.test: loop %.4g kHz, %.2f deg, by hand %.4g kHz, %.2f deg" \
            [dict get $values crossover_1n_khz] [dict get $values pm_1n_deg] [expr {$f / 1e3}] $margin]
        list [near [dict get $values crossover_1n_khz] [expr {$f / 1e3}] [expr {0.005 * $f / 1e3}]] \
            [near [dict get $values pm_1n_deg] $margin 0.3] \
            [near [dict get $values crossover_10n_khz] [expr {$f / 1e3}] [expr {0.005 * $f / 1e3}]] \
            [near [dict get $values pm_10n_deg] $margin 0.3]
    } -result {1 1 1 1}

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
    test check-decks {each deck loads the models once, at the corner's temperature; the held deck breaks the loop with a probe} -body {
        variable root
        set result {}
        dict for {name text} [drs::check::decks ss -root $root] {
            set lines [split $text \n]
            lappend result $name [string match "* BGMI slice check, ss*" [lindex $lines 0]] \
                [lsearch -all -inline -glob $lines .lib*] [lsearch -all -inline -glob $lines .temp*] \
                [llength [lsearch -all -glob $lines ".include [file join $root cells]/*.spice"]] \
                [llength [lsearch -all -glob $lines ".subckt bgmi_pixel *"]] \
                [llength [lsearch -all -glob $lines "VPROBE *"]] \
                [llength [lsearch -all -exact $lines "VDD VDD 0 1.2"]]
        }
        return $result
    } -result [list held 1 [list ".lib [drs::ngspice::library] ss"] {{.temp 85}} 2 1 1 1 \
        swing 1 [list ".lib [drs::ngspice::library] ss"] {{.temp 85}} 3 0 0 1]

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
            aout_v {0 1.2} din_v {0 1.2} vz_v {0 1.2} cint_pf {0.8 1.2} ktc_uv {50 80}
            noise_mirror_out_uv {10 500} noise_mirror_in_uv {10 500} noise_amplifier_uv {10 500}
            noise_injection_uv {10 500} noise_rowhalf_uv {10 500} noise_reset_uv {0 10}
            noise_follower_uv {0 10} pm_1n_deg {40 90} pm_10n_deg {40 90}
            crossover_1n_khz {1 20} crossover_10n_khz {1 20}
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
        peaking_10n_db noise_1n_uv aout_v din_v vz_v cint_pf ktc_uv noise_mirror_out_uv
        noise_mirror_in_uv noise_amplifier_uv noise_injection_uv noise_rowhalf_uv noise_reset_uv
        noise_follower_uv pm_1n_deg pm_10n_deg crossover_1n_khz crossover_10n_khz margins}] \
        [lsort {MI MA1 MA2A MA2B MA3 MA4 MA5A MA5B MN1A MN1B MN1C MN1D MN2A MN2B MN2C MN2D MN3 MN4}] {}]

}
