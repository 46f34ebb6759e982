# Sizing tests

package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require drs

namespace eval ::sizing::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join $root build test-sizing]
    file delete -force $folder
    file mkdir $folder

    proc path {name} {
        variable root
        file join $root {*}[split $name /]
    }

    # Write a targets file from a body and load it
    proc targets {name body} {
        variable folder
        set file [file join $folder $name.targets.tcl]
        set channel [open $file w]
        puts $channel "set targets {\n$body\n}"
        close $channel
        return $file
    }

    variable base {
        operating {vcom 0.80 vrst 0.95 window_us 50 ibias_na 10}
        pelgrom {corner tt seed 1 count 20}
        devices {
            MA   {kind nfet_01v8_lvt rule offset sigma_mv 1 l 10 wstep 0.5}
            MB   {kind pfet_01v8_lvt rule offset sigma_mv 1 w 0.5 lmax 20}
            MC   {kind nfet_01v8_lvt w 1 l 4 series 2}
            CX   {kind cap_mim_m3_1 w 10 l 12}
        }
        rowhalf {
            MR   {kind nfet_01v8_lvt rule replica of MA nf 2}
        }
    }

    proc sized {body avt} {
        set loaded [drs::size::load [targets sized $body]]
        lindex [drs::size::size $loaded {} $avt] 0
    }

    # A_VT of 5 mV um for the nfet and 10 mV um for the pfet
    variable avt {nfet_01v8_lvt {avt_mv_um 5} pfet_01v8_lvt {avt_mv_um 10}}

    # Round to the drawing step and the kit's grid
    test sizing-round-up {a value just past a step goes to the next one, a step stays} -body {
        list [drs::size::RoundUp 2.5 0.5] [drs::size::RoundUp 2.5001 0.5] [drs::size::RoundUp 0.4201 0.005]
    } -result {2.5 3.0 0.425}

    # Size by the offset budget, checked by hand
    test sizing-offset-width {1 mV of 5 mV um needs 25 um2, W 2.5 um at L 10 um} -body {
        variable base
        variable avt
        dict get [sized $base $avt] devices MA
    } -result {kind nfet_01v8_lvt w 2.5 l 10.0 nf 1 series 1}

    test sizing-offset-width-past {0.99 mV needs 25.5 um2, W 2.55 um rounded up to 3 um} -body {
        variable base
        variable avt
        dict get [sized [string map {"sigma_mv 1 l 10" "sigma_mv 0.99 l 10"} $base] $avt] devices MA w
    } -result 3.0

    test sizing-offset-stack {1 mV of 10 mV um needs 100 um2, 200 um of L at W 0.5 um, 10 devices of 20 um} -body {
        variable base
        variable avt
        dict get [sized $base $avt] devices MB
    } -result {kind pfet_01v8_lvt w 0.5 l 20.0 nf 1 series 10}

    test sizing-offset-stack-past {1.05 mV needs 181 um of L, still 10 devices; 0.95 mV needs 222 um, 12} -body {
        variable base
        variable avt
        list [dict get [sized [string map {"sigma_mv 1 w 0.5" "sigma_mv 1.05 w 0.5"} $base] $avt] devices MB series] \
            [dict get [sized [string map {"sigma_mv 1 w 0.5" "sigma_mv 0.95 w 0.5"} $base] $avt] devices MB series]
    } -result {10 12}

    test sizing-fixed-and-replica {a fixed device is copied and a replica takes nf times the W} -body {
        variable base
        variable avt
        set sizes [sized $base $avt]
        list [dict get $sizes devices MC] [dict get $sizes devices CX] [dict get $sizes rowhalf MR]
    } -result {{kind nfet_01v8_lvt w 1.0 l 4.0 nf 1 series 2} {kind cap_mim_m3_1 w 10.0 l 12.0} {kind nfet_01v8_lvt w 5.0 l 10.0 nf 2 series 1}}

    test sizing-no-spread {a device of a kind without a measured spread fails} -body {
        variable base
        sized $base {nfet_01v8_lvt {avt_mv_um 5}}
    } -returnCodes error -result {device MB: no threshold spread measured for pfet_01v8_lvt}

    # Reject targets that cannot be read
    proc loadBody {name body} {
        drs::size::load [targets $name $body]
    }

    test sizing-load-missing {a missing targets file fails} -body {
        drs::size::load [path build/test-sizing/absent.targets.tcl]
    } -returnCodes error -match glob -result {*absent.targets.tcl: no such file}

    test sizing-load-rule {an unknown rule fails} -body {
        variable base
        loadBody rule [string map {"rule offset sigma_mv 1 l 10" "rule guess sigma_mv 1 l 10"} $base]
    } -returnCodes error -match glob -result {*: device MA has rule "guess" (use fixed, offset, replica)}

    test sizing-load-key-missing {a rule without a key it needs fails} -body {
        variable base
        loadBody key [string map {"rule offset sigma_mv 1 l 10" "rule offset l 10"} $base]
    } -returnCodes error -match glob -result {*: device MA of rule offset has no sigma_mv}

    test sizing-load-key-unknown {a key that the rule does not take fails} -body {
        variable base
        loadBody unknown [string map {"w 1 l 4 series 2" "w 1 l 4 series 2 m 2"} $base]
    } -returnCodes error -match glob -result {*: device MC of rule fixed has unknown key m}

    test sizing-load-not-number {a size that is not a number fails} -body {
        variable base
        loadBody number [string map {"w 1 l 4 series 2" "w 1u l 4 series 2"} $base]
    } -returnCodes error -match glob -result {*: device MC has w "1u", not a positive number}

    test sizing-load-both {an offset rule with both w and l fails} -body {
        variable base
        loadBody both [string map {"sigma_mv 1 l 10 wstep 0.5" "sigma_mv 1 w 1 l 10 wstep 0.5"} $base]
    } -returnCodes error -match glob -result {*: device MA of rule offset needs either w (with lmax) or l (with wstep)}

    test sizing-load-garbled {a targets file with a syntax error names its line} -body {
        variable folder
        set file [file join $folder garbled.targets.tcl]
        set channel [open $file w]
        puts $channel "set targets \x7b\n    devices \x7b"
        close $channel
        drs::size::load $file
    } -returnCodes error -match glob -result {*garbled.targets.tcl:1: command not complete*}

    test sizing-load-no-pelgrom {targets without the threshold spread run fail} -body {
        variable base
        loadBody nopelgrom [string map {"pelgrom {corner tt seed 1 count 20}" ""} $base]
    } -returnCodes error -match glob -result {*: targets has no pelgrom}

    # Compare on the kit's grid, in both orders
    test sizing-compare-equal {sizes equal on the 0.005 um grid agree} -body {
        drs::size::compare {devices {MA {w 1.0 l 2}} rowhalf {} operating {vcom 0.80}} \
            {devices {MA {w 1.002 l 2.0}} rowhalf {} operating {vcom 0.8}}
    } -result {}

    test sizing-compare-grid-past {a W one grid step apart differs, either way round} -body {
        list [drs::size::compare {devices {MA {w 1.005}} rowhalf {} operating {}} \
                {devices {MA {w 1.0}} rowhalf {} operating {}}] \
            [drs::size::compare {devices {MA {w 1.0}} rowhalf {} operating {}} \
                {devices {MA {w 1.005}} rowhalf {} operating {}}]
    } -result {{{devices MA w: sized 1.005, committed 1.0}} {{devices MA w: sized 1.0, committed 1.005}}}

    test sizing-compare-devices {a device on one side only differs, either way round} -body {
        drs::size::compare {devices {MA {w 1} MB {w 1}} rowhalf {} operating {}} \
            {devices {MA {w 1} MC {w 1}} rowhalf {} operating {}}
    } -result {{devices MB: sized, not in the committed file} {devices MC: in the committed file, not sized}}

    test sizing-compare-kind {a changed kind differs} -body {
        drs::size::compare {devices {MA {kind nfet_01v8_lvt w 1}} rowhalf {} operating {}} \
            {devices {MA {kind nfet_01v8 w 1}} rowhalf {} operating {}}
    } -result {{devices MA kind: sized nfet_01v8_lvt, committed nfet_01v8}}

    # Write a sizes file that the sizes check reads back
    test sizing-write-read {a written sizes file loads with the same devices} -body {
        variable base
        variable avt
        variable folder
        set sizes [sized $base $avt]
        dict set sizes operating {vcom 0.80 vrst 0.95 window_us 50 ibias_na 10}
        set file [file join $folder written.sizes.tcl]
        drs::size::write $sizes $file "a test"
        set loaded [sizes::load $file]
        list [drs::size::compare $sizes $loaded] [llength [glob -nocomplain $file.partial]]
    } -result {{} 0}

    # Measure the threshold spread on the kit's mismatch models
    test sizing-sigma {the sample sigma of 1, 2, 3 and 4 is 1.291} -body {
        format %.3f [drs::size::Sigma {1 2 3 4}]
    } -result 1.291

    test sizing-pelgrom-count {a run of fewer than 10 samples fails} -body {
        variable folder
        drs::size::pelgrom tt 1 5 $folder
    } -returnCodes error -result {pelgrom: count "5" must be an integer of at least 10}

    test sizing-pelgrom {A_VT of 40 samples a size lies within 25 % of the kit's 5.456 and 10.89 mV um} -body {
        variable folder
        set avt [drs::size::pelgrom tt 7 40 [file join $folder pelgrom]]
        puts [format "sizing.test: A_VT nfet %.3f, pfet %.3f mV um" \
            [dict get $avt nfet_01v8_lvt avt_mv_um] [dict get $avt pfet_01v8_lvt avt_mv_um]]
        list [expr {abs([dict get $avt nfet_01v8_lvt avt_mv_um] / 5.456 - 1) < 0.25}] \
            [expr {abs([dict get $avt pfet_01v8_lvt avt_mv_um] / 10.89 - 1) < 0.25}]
    } -result {1 1}

    # Run the command on the committed design
    proc command {args} {
        set code 0
        if {[catch {exec [info nameofexecutable] [path tool/drs.tcl] {*}$args 2>@1} output options]} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                return -options $options $output
            }
        }
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
            "child process exited abnormally"]
        list $code $lines
    }

    test sizing-command-committed {size reproduces the committed sizes file} -body {
        lassign [command size --compare [path design/bgmi.sizes.tcl]] code lines
        list $code [lindex $lines end]
    } -match glob -result {0 {size: *bgmi.sizes.tcl equals the sizes on the 0.005 um grid}}

    test sizing-command-drift {a hand edit of the sizes file is caught} -body {
        variable folder
        set channel [open [path design/bgmi.sizes.tcl] r]
        set text [read $channel]
        close $channel
        set file [file join $folder drift.sizes.tcl]
        set channel [open $file w]
        puts -nonewline $channel [string map {"w 1.5  l 12" "w 1.45 l 12"} $text]
        close $channel
        lassign [command size --compare $file] code lines
        list $code [lsearch -inline $lines "size: devices MA1*"] [lindex $lines end]
    } -match glob -result {2 {size: devices MA1 w: sized 1.5, committed 1.45} {drs: error: *drift.sizes.tcl differs from the sizes in 1 places}}

    test sizing-command-short-grid {size refuses tables of the short grid} -setup {
        variable folder
        set short [file join $folder short]
        puts "sizing.test: writing the short tt tables into $short"
        drs::tables::make tt $short -short 1
    } -body {
        lassign [command size --tables $short --compare [path design/bgmi.sizes.tcl]] code lines
        list $code [lindex $lines end]
    } -match glob -result {2 {drs: error: *size takes the full grid}}

    test sizing-command-both {size with both --out and --compare fails} -body {
        lassign [command size --out x --compare y] code lines
        list $code [lindex $lines end]
    } -result {2 {drs: error: give either --out FILE or --compare FILE}}
}
