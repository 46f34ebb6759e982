# Noise budget tests

package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require drs

namespace eval ::drs::noise::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build test-noise]
    variable boltzmann 1.380649e-23
    file delete -force $folder
    file mkdir $folder
    puts "noise.test: writing the spectra cases into $folder"

    # Devices of tests/cases/noise_cells.spice, one for each group
    variable devices {
        x0 msky130_fd_pr__pfet_01v8_lvt
        x1 msky130_fd_pr__nfet_01v8_lvt
        x2 msky130_fd_pr__nfet_01v8_lvt
        x3 msky130_fd_pr__nfet_01v8_lvt
        x4 msky130_fd_pr__pfet_01v8_lvt
        x5 msky130_fd_pr__nfet_g5v0d10v5
    }

    proc failures {args} {
        lmap script $args {
            if {[catch {uplevel 1 $script} message]} {
                set message
            } else {
                list no error, got $message
            }
        }
    }

    # Write spectra as wrdata does, 10 points a decade from 1 Hz to 100 MHz,
    # each device at a flat density (A/sqrt(Hz)) and the total as their root
    # sum of squares. With order reversed the columns come in reverse.
    proc spectra {name levels {order forward}} {
        variable folder
        variable devices
        set names {}
        set values {}
        foreach {device model} $devices level $levels {
            lappend names onoise.m.xdut.$device.$model onoise.m.xdut.$device.$model.id
            lappend values $level $level
        }
        set total [expr {sqrt([::tcl::mathop::+ {*}[lmap level $levels {expr {$level ** 2}}]])}]
        lappend names onoise_spectrum
        lappend values $total
        if {$order eq "reverse"} {
            set names [lreverse $names]
            set values [lreverse $values]
        }
        set lines [list " frequency      frequency      inoise_spectrum [join $names]"]
        for {set index 0} {$index <= 80} {incr index} {
            set f [format %.7e [expr {10 ** ($index / 10.0)}]]
            lappend lines " $f  $f  1.0e-9  [join [lmap value $values {format %.7e $value}]]"
        }
        set path [file join $folder $name]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        return $path
    }

    # Write a copy of a case with one line changed by a command
    proc edited {source name script} {
        variable folder
        set channel [open $source]
        set lines [split [string trim [read $channel]] \n]
        close $channel
        set lines [apply [list lines $script] $lines]
        set path [file join $folder $name]
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
        return $path
    }

    proc map {} {
        variable root
        drs::noise::extractedGroups [file join $root tests cases noise_cells.spice]
    }

    # Flat densities: one device of 1e-14 A/sqrt(Hz), the rest far below
    proc levels {{first 1e-14}} {
        list $first 1e-16 1e-16 1e-16 1e-16 1e-16
    }

    test noise-white {a white density integrates to S T / 2 over the window} -body {
        set terms [drs::noise::onCint [drs::noise::readSpectra [spectra white.txt [levels 2e-14]]] 1e-12]
        set expected [expr {sqrt((2e-14) ** 2 * 50e-6 / 2) / 1e-12}]
        set error [expr {[dict get $terms onoise.m.xdut.x0.msky130_fd_pr__pfet_01v8_lvt] / $expected - 1}]
        expr {abs($error) < 1e-3}
    } -result 1

    test noise-white-window {the same density over a 25 us window gives 1/sqrt(2) of the 50 us figure} -body {
        set spectra [drs::noise::readSpectra [spectra white.txt [levels 2e-14]]]
        set full [dict get [drs::noise::onCint $spectra 1e-12] onoise_spectrum]
        set half [dict get [drs::noise::onCint $spectra 1e-12 25e-6] onoise_spectrum]
        format %.4f [expr {$half / $full}]
    } -result 0.7071

    test noise-sloped {a density falling as 1/f is integrated in log-log, not on a straight line between points} -body {
        # S(f) = a / f gives the integral a T^2 (ln(2 pi fmax T) + 0.5772 - ...);
        # compare with the equations' own integral of the exact density
        set lines [list " frequency      frequency      inoise_spectrum onoise_spectrum"]
        for {set index 0} {$index <= 80} {incr index} {
            set f [expr {10 ** ($index / 10.0)}]
            lappend lines [format " %.9e %.9e 1e-9 %.9e" $f $f [expr {sqrt(1e-24 / $f)}]]
        }
        set path [file join $::drs::noise::tests::folder flicker.txt]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        set sampled [dict get [drs::noise::onCint [drs::noise::readSpectra $path] 1.0] onoise_spectrum]
        set exact [expr {sqrt([drs::equations::windowIntegral [list apply {{f} {expr {1e-24 / $f}}}] 50e-6 1 1e8])}]
        expr {abs($sampled / $exact - 1) < 1e-3}
    } -result 1

    test noise-groups {each device of the case netlist falls in its own group} -body {
        dict get [map]
    } -result {x0 injection x1 mirror_in x2 mirror_out x3 amplifier x4 reset x5 rowhalf}

    test noise-groups-order {unequal devices keep their groups whichever column comes first} -body {
        set result {}
        foreach order {forward reverse} {
            set spectra [drs::noise::readSpectra [spectra order_$order.txt {4e-15 3e-15 2e-15 1e-15 5e-16 6e-16} $order]]
            set groups [drs::noise::sumGroups [drs::noise::onCint $spectra 1e-12] [map]]
            lappend result [lmap name {injection mirror_in mirror_out amplifier reset rowhalf} {
                format %.4g [expr {[dict get $groups $name] / [dict get $groups amplifier]}]
            }]
        }
        set result
    } -result {{4 3 2 1 0.5 0.6} {4 3 2 1 0.5 0.6}}

    # A 1 pF integrator, 10 nA over 50 us and the budget's terms
    proc figures {levels swing {temperature 27}} {
        set spectra [drs::noise::readSpectra [spectra figures.txt $levels]]
        drs::noise::figures $spectra $spectra [map] 1e-12 $swing $temperature
    }

    # Swing that puts DR at exactly 60 dB for the flat case of levels
    proc floor {levels temperature} {
        variable boltzmann
        set density [expr {sqrt([::tcl::mathop::+ {*}[lmap level $levels {expr {$level ** 2}}]])}]
        set pixel [expr {$density ** 2 * 50e-6 / 2 / 1e-24}]
        set reset [expr {$boltzmann * ($temperature + 273.15) / 1e-12}]
        expr {sqrt($pixel + $reset)}
    }

    test noise-dr-limit {a floor just above and just below swing / 1000 falls either side of 60 dB} -body {
        set floor [floor [levels] 27]
        list [expr {[dict get [figures [levels] [expr {999.9 * $floor}]] dr_db] < 60}] \
            [expr {[dict get [figures [levels] [expr {1000.1 * $floor}]] dr_db] > 60}]
    } -result {1 1}

    test noise-dr-ktc {kT/C at the corner's temperature is in the floor, so 85 C lowers DR} -body {
        set swing [expr {1000.1 * [floor [levels] 27]}]
        set cold [figures [levels] $swing 27]
        set hot [figures [levels] $swing 85]
        list [format %.3f [dict get $cold ktc_uv]] [expr {[dict get $hot dr_db] < 60}]
    } -result {64.374 1}

    test noise-terms {the figures give the floor as the root sum of the pixel term and kT/C} -body {
        set result [figures [levels] 0.5]
        set sum [expr {hypot([dict get $result pixel_1n_uv], [dict get $result ktc_uv])}]
        expr {abs($sum / [dict get $result floor_1n_uv] - 1) < 1e-9}
    } -result 1

    test noise-sum-check {devices that do not add up to the total fail} -body {
        set path [spectra sum.txt [levels]]
        set wrong [edited $path wrong_total.txt {
            lmap line $lines {
                if {[string match "frequency*" $line]} {
                    set line
                } else {
                    lreplace $line end end 5.0e-14
                }
            }
        }]
        set spectra [drs::noise::readSpectra $wrong]
        catch {drs::noise::figures $spectra $spectra [map] 1e-12 0.5 27} message
        string match "noise: the groups of the noise at 1 nA add up to *" $message
    } -result 1

    test noise-unknown-device {a device of the spectra that the netlist does not hold fails} -body {
        set path [spectra unknown.txt [levels]]
        set renamed [edited $path unknown_device.txt {
            lreplace $lines 0 0 [string map {xdut.x5. xdut.x9.} [lindex $lines 0]]
        }]
        set spectra [drs::noise::readSpectra $renamed]
        failures {drs::noise::sumGroups [drs::noise::onCint $spectra 1e-12] [map]}
    } -result {{noise: device x9 of the spectra is not in the netlist}}

    test noise-bad-files {a missing, empty, truncated or garbled spectra file fails} -body {
        variable folder
        set good [spectra good.txt [levels]]
        set empty [file join $folder empty.txt]
        close [open $empty w]
        set truncated [edited $good truncated.txt {
            lreplace $lines end end [lrange [lindex $lines end] 0 end-2]
        }]
        set garbled [edited $good garbled.txt {
            lreplace $lines 5 5 [lreplace [lindex $lines 5] 3 3 nan]
        }]
        set text [edited $good text.txt {
            lreplace $lines 7 7 "Error: no such vector onoise_spectrum"
        }]
        set negative [edited $good negative.txt {
            lreplace $lines 9 9 [lreplace [lindex $lines 9] 4 4 -1e-15]
        }]
        set falling [edited $good falling.txt {
            lreplace $lines 2 3 [lindex $lines 3] [lindex $lines 2]
        }]
        set headless [edited $good headless.txt {
            lrange $lines 1 end
        }]
        set short [edited $good short.txt {
            lrange $lines 0 1
        }]
        lmap path [list [file join $folder missing.txt] $empty $truncated $garbled $text $negative $falling $headless $short] {
            catch {drs::noise::readSpectra $path} message
            regsub -all {/\S+} $message PATH
        }
    } -result [list {noise: no spectra at PATH} \
        {noise: PATH holds 0 lines, a header and at least two frequencies are needed} \
        {noise: PATH line 82 has 14 values, the header names 16} \
        {noise: PATH line 6 holds "nan", not a density of 0 or more} \
        {noise: PATH line 8 has 5 values, the header names 16} \
        {noise: PATH line 10 holds "-1e-15", not a density of 0 or more} \
        {noise: PATH line 4: frequency 1.2589254e+00 does not rise} \
        {noise: PATH does not start with a frequency column} \
        {noise: PATH holds 2 lines, a header and at least two frequencies are needed}]

    test noise-missing-column {spectra without the total or with a name twice fail} -body {
        set good [spectra columns.txt [levels]]
        set nototal [edited $good no_total.txt {
            lreplace $lines 0 0 [string map {onoise_spectrum onoise_other} [lindex $lines 0]]
        }]
        set twice [edited $good twice.txt {
            lreplace $lines 0 0 [string map {x5.msky130_fd_pr__nfet_g5v0d10v5 x4.msky130_fd_pr__pfet_01v8_lvt} [lindex $lines 0]]
        }]
        lmap path [list $nototal $twice] {
            catch {drs::noise::readSpectra $path} message
            regsub -all {/\S+} $message PATH
        }
    } -result {{noise: PATH has no onoise_spectrum column}\
        {noise: PATH names onoise.m.xdut.x4.msky130_fd_pr__pfet_01v8_lvt twice}}

    test noise-band {spectra that stop short of 100 MHz fail} -body {
        set good [spectra band.txt [levels]]
        set cut [edited $good cut.txt {
            lrange $lines 0 end-1
        }]
        failures {drs::noise::onCint [drs::noise::readSpectra $cut] 1e-12}
    } -result {{noise: the spectra cover 1.0000000e+00 Hz to 7.9432823e+07 Hz, not 1.0 Hz to 1e8 Hz}}

    test noise-group-empty {a netlist without the mirror's output side fails} -body {
        set path [spectra empty_group.txt [levels]]
        set map [dict remove [map] x2]
        set spectra [drs::noise::readSpectra [edited $path no_x2.txt {
            set names [lindex $lines 0]
            set keep [lsearch -all -not -glob $names *xdut.x2.*]
            lmap line $lines {
                set fields [regexp -all -inline {\S+} $line]
                join [lmap index $keep {lindex $fields $index}]
            }
        }]]
        failures {drs::noise::sumGroups [drs::noise::onCint $spectra 1e-12] $map}
    } -result {{noise: no device of the spectra falls in the group mirror_out}}

    # Write a flat transfer of the given gain, as the bench's ac run writes it
    proc transfer {name gain} {
        variable folder
        set lines [list " frequency      transfer"]
        for {set index 0} {$index <= 80} {incr index} {
            lappend lines [format " %.7e  %.7e" [expr {10 ** ($index / 10.0)}] $gain]
        }
        set path [file join $folder $name]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        return $path
    }

    test noise-detector {shot noise of 1 nA and a 1 Gohm shunt at 27 C through a flat transfer give sqrt(q I T) and sqrt(2 k T T / R) over CINT} -body {
        # sqrt(1.602e-19 * 1e-9 * 50e-6) / 1 pF = 89.50 uV
        # sqrt(2 * 1.380649e-23 * 300.15 * 50e-6 / 1e9) / 1 pF = 20.36 uV
        set terms [drs::noise::detector [drs::noise::readSpectra [transfer flat.txt 1.0] transfer] 1e-9 1e9 27 1e-12]
        list [format %.2f [expr {1e6 * [dict get $terms shot]}]] [format %.2f [expr {1e6 * [dict get $terms shunt]}]]
    } -result {89.50 20.36}

    test noise-detector-gain {a transfer of one half halves both terms, so the transfer is not ignored} -body {
        set full [drs::noise::detector [drs::noise::readSpectra [transfer one.txt 1.0] transfer] 1e-9 1e9 27 1e-12]
        set half [drs::noise::detector [drs::noise::readSpectra [transfer half.txt 0.5] transfer] 1e-9 1e9 27 1e-12]
        list [format %.4f [expr {[dict get $half shot] / [dict get $full shot]}]] \
            [format %.4f [expr {[dict get $half shunt] / [dict get $full shunt]}]]
    } -result {0.5000 0.5000}

    test noise-detector-bad {no transfer column, or a current or shunt that is not above 0, fails} -body {
        set good [drs::noise::readSpectra [transfer bad.txt 1.0] transfer]
        regsub -all {/\S+/} [failures {drs::noise::readSpectra [spectra notransfer.txt [levels]] transfer} \
            {drs::noise::detector $good 0 1e9 27 1e-12} \
            {drs::noise::detector $good 1e-9 -1 27 1e-12} \
            {drs::noise::detector $good 1e-9 1e9 27 none}] {}
    } -result {{noise: notransfer.txt has no transfer column}\
        {noise: detector current "0" is not a number above 0}\
        {noise: detector shunt "-1" is not a number above 0}\
        {noise: detector cint "none" is not a number above 0}}

    # Run the post script on a folder as sign-off leaves it
    proc post {name environment script} {
        variable folder
        variable root
        set run [file join $folder $name]
        file mkdir $run
        file copy -force [spectra $name-1n.txt [levels]] [file join $run noise_1n.txt]
        file copy -force [spectra $name-10n.txt [levels 3e-14]] [file join $run noise_10n.txt]
        file copy -force [file join $root tests cases noise_cells.spice] [file join $run cells.spice]
        file copy -force [transfer $name-transfer.txt 1.0] [file join $run transfer_1n.txt]
        set channel [open [file join $run run.log] w]
        puts $channel "Note: Compatibility modes selected: hs a\ncint_pf = 1.0\nswing_v = 0.5"
        puts $channel "det_current_na = 1\ndet_shunt_gohm = 1"
        close $channel
        apply [list run $script] $run

        # Set the run's environment, and put back what was there before
        set settings [dict merge [dict create SIGNOFF_DIR $run SIGNOFF_TEMP 27] $environment]
        set saved {}
        foreach {key value} $settings {
            if {[info exists ::env($key)]} {
                dict set saved $key $::env($key)
            }
            if {$value eq ""} {
                unset -nocomplain ::env($key)
            } else {
                set ::env($key) $value
            }
        }
        set status [catch {exec tclsh [file join $root tool noise_post.tcl] 2>@1} output]
        foreach {key value} $settings {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset -nocomplain ::env($key)
            }
        }
        list $status [string map {"\nchild process exited abnormally" ""} $output]
    }

    test noise-post {the post script prints the floor, the terms and DR from a run folder} -body {
        lassign [post run {} {}] status output
        set values [dict create]
        foreach line [split $output \n] {
            regexp {^(\w+) = (\S+)$} $line -> name value
            dict set values $name $value
        }
        set detector [expr {hypot([dict get $values det_shot_uv], [dict get $values det_shunt_uv])}]
        list $status [dict get $values ktc_uv] \
            [expr {abs([dict get $values dr_db] - 20 * log10(0.5 / [dict get $values floor_1n_uv] * 1e6)) < 1e-4}] \
            [expr {abs(hypot([dict get $values floor_1n_uv], $detector) / [dict get $values floor_det_uv] - 1) < 1e-5}]
    } -result {0 64.374 1 1}

    test noise-post-fails {the post script fails without CINT, without a netlist or without a temperature} -body {
        lmap {name environment script} {
            nocint {} {
                set channel [open [file join $run run.log] w]
                puts $channel "swing_v = 0.5"
                close $channel
            }
            nocells {} {file delete [file join $run cells.spice]}
            notemp {SIGNOFF_TEMP {}} {}
            nospectra {} {file delete [file join $run noise_10n.txt]}
            notransfer {} {file delete [file join $run transfer_1n.txt]}
        } {
            lassign [post $name $environment $script] status output
            list $status [regsub -all {/\S+} $output PATH]
        }
    } -result {{1 {noise_post: run.log gives no cint_pf}}\
        {1 {noise_post: noise: no netlist at PATH}}\
        {1 {noise_post: SIGNOFF_TEMP is not set}}\
        {1 {noise_post: noise: no spectra at PATH}}\
        {1 {noise_post: noise: no spectra at PATH}}}

    cleanupTests
}
namespace delete ::drs::noise::tests
