# gm/ID table tests

package require tcltest 2.5
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] tool]
package require drs

namespace eval ::tables::tests {
    namespace import ::tcltest::*

    variable root [file dirname [file dirname [file normalize [info script]]]]

    proc path {name} {
        variable root
        file join $root {*}[split $name /]
    }

    # Build the short tt tables once for this file
    variable folder [path build/test-tables]
    variable cache [dict create]
    file delete -force $folder
    puts "tables.test: writing the short tt tables into $folder"
    variable buildFailed [catch {
        drs::tables::make tt $folder -short 1 \
            -progress [list apply {{message} {puts "tables.test: $message"}}]
    } buildError]

    proc table {device} {
        variable folder
        variable cache
        variable buildFailed
        variable buildError
        if {$buildFailed} {
            error "tables were not built: $buildError"
        }
        if {![dict exists $cache $device]} {
            dict set cache $device [drs::tables::read [file join $folder ${device}_tt.csv]]
        }
        dict get $cache $device
    }

    proc lookup {device column args} {
        drs::tables::lookup [table $device] $column {*}$args
    }

    proc within {value reference fraction} {
        expr {abs($value - $reference) <= $fraction * abs($reference)}
    }

    # Run one .op deck of both points, with gm from a 2 mV step of the gate
    variable operating {}
    proc operatingPoints {} {
        variable operating
        variable folder
        if {$operating ne ""} {
            return $operating
        }
        set library [drs::ngspice::library]
        set netlist [join [list \
            ".lib $library tt" ".temp 27" \
            "vgn gn 0 0.5" "vdn dn 0 0.6" "vbn bn 0 -0.2" \
            "xn dn gn 0 bn sky130_fd_pr__nfet_01v8_lvt w=1 l=1" \
            "vgp gp 0 -0.6" "vdp dp 0 -0.3" "vbp bp 0 0.2" \
            "xp dp gp 0 bp sky130_fd_pr__pfet_01v8_lvt w=1 l=4"] \n]
        set control {
            set numdgt=12
            op
            let idn = -i(vdn)
            let idp = i(vdp)
            print idn idp
            alter vgn dc = 0.501
            alter vgp dc = -0.601
            op
            let highn = -i(vdn)
            let highp = i(vdp)
            print highn highp
            alter vgn dc = 0.499
            alter vgp dc = -0.599
            op
            let lown = -i(vdn)
            let lowp = i(vdp)
            print lown lowp
        }
        puts "tables.test: running the .op deck of one nfet and one pfet point"
        set values [drs::ngspice::run [drs::ngspice::deck "operating points for the table test" \
            $netlist [string map {"\n            " "\n"} $control]] -dir [file join $folder op] -name op]
        foreach channel {n p} {
            dict set operating $channel id [dict get $values id$channel]
            dict set operating $channel gm [expr {([dict get $values high$channel] \
                - [dict get $values low$channel]) / 0.002}]
        }
        return $operating
    }

    # Run the command line and keep its exit code and last line
    proc command {args} {
        set script [path tool/drs.tcl]
        set code 0
        if {[catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]} {
            lassign [dict get $options -errorcode] kind pid code
            if {$kind ne "CHILDSTATUS"} {
                return -options $options $output
            }
        }
        set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] \
            "child process exited abnormally"]
        list $code $lines
    }

    # Check the tables that were written
    test tables-rows {each short tt table holds its whole grid} -body {
        lmap device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
            llength [dict get [table $device] rows]
        }
    } -result {400 400 248}

    test tables-one-model-load {the corner's deck holds exactly one .lib line} -body {
        variable folder
        table nfet_01v8_lvt
        set decks [glob -directory [file join $folder run] tables_tt-*/tables_tt.cir]
        set channel [open [lindex $decks 0] r]
        set lines [split [read $channel] \n]
        close $channel
        list [llength $decks] [llength [lsearch -all -regexp $lines {^\s*\.lib\s}]]
    } -result {1 1}

    test tables-first-line {the first line names the command, the models and the temperature} -body {
        set table [table pfet_01v8_lvt]
        list [dict get $table device] [dict get $table corner] [dict get $table temperature]
    } -result {pfet_01v8_lvt tt 27}

    # Compare with a second simulation of the same points
    test tables-op-nfet {nfet_01v8_lvt ID and gm agree with an .op within 1 %} -body {
        set point {-l 1 -vds 0.6 -vsb 0.2 -vgs 0.5}
        set reference [dict get [operatingPoints] n]
        set id [lookup nfet_01v8_lvt ID {*}$point]
        set gm [lookup nfet_01v8_lvt gm {*}$point]
        puts [format "tables.test: nfet_01v8_lvt ID %.5g A (.op %.5g A), gm %.5g S (.op %.5g S)" \
            $id [dict get $reference id] $gm [dict get $reference gm]]
        list [within $id [dict get $reference id] 0.01] [within $gm [dict get $reference gm] 0.01]
    } -result {1 1}

    test tables-op-pfet {pfet_01v8_lvt ID and gm agree with an .op within 1 %} -body {
        set point {-l 4 -vds 0.3 -vsb 0.2 -vgs 0.6}
        set reference [dict get [operatingPoints] p]
        set id [lookup pfet_01v8_lvt ID {*}$point]
        set gm [lookup pfet_01v8_lvt gm {*}$point]
        puts [format "tables.test: pfet_01v8_lvt ID %.5g A (.op %.5g A), gm %.5g S (.op %.5g S)" \
            $id [dict get $reference id] $gm [dict get $reference gm]]
        list [within $id [dict get $reference id] 0.01] [within $gm [dict get $reference gm] 0.01]
    } -result {1 1}

    # Check gm/ID against 1/(n UT) in deep weak inversion
    test tables-weak-inversion {gm/ID at VGS 0.125 V is 1/(n UT) within 5 %} -body {
        set bias {-l 1 -vds 0.6 -vsb 0}
        set low [lookup nfet_01v8_lvt ID {*}$bias -vgs 0.1]
        set high [lookup nfet_01v8_lvt ID {*}$bias -vgs 0.15]
        set thermal [expr {1.380649e-23 * ([dict get [table nfet_01v8_lvt] temperature] + 273.15) \
            / 1.602176634e-19}]
        set slope [expr {log($high / $low) / 0.05}]
        set n [expr {1.0 / ($slope * $thermal)}]
        set gmid [lookup nfet_01v8_lvt gm/ID {*}$bias -vgs 0.125]
        puts [format "tables.test: n %.3f, 1/(n UT) %.2f 1/V, table gm/ID %.2f 1/V" \
            $n [expr {1.0 / ($n * $thermal)}] $gmid]
        within $gmid [expr {1.0 / ($n * $thermal)}] 0.05
    } -result 1

    # Check the L range of each device
    test tables-l-below-lvt {L 0.3 um is outside nfet_01v8_lvt} -body {
        lookup nfet_01v8_lvt ID -l 0.3 -vds 0.6 -vsb 0 -vgs 0.6
    } -returnCodes error -match glob -result {L 0.3 um is outside the range of nfet_01v8_lvt *0.35 um to 20 um}

    test tables-l-above-lvt {L 21 um is outside nfet_01v8_lvt} -body {
        lookup nfet_01v8_lvt ID -l 21 -vds 0.6 -vsb 0 -vgs 0.6
    } -returnCodes error -match glob -result {L 21 um is outside the range of nfet_01v8_lvt *}

    test tables-l-below-nvt {L 0.45 um is outside nfet_03v3_nvt} -body {
        lookup nfet_03v3_nvt ID -l 0.45 -vds 0.6 -vsb 0 -vgs 0.6
    } -returnCodes error -match glob -result {L 0.45 um is outside the range of nfet_03v3_nvt *0.5 um to 0.9 um}

    test tables-l-above-nvt {L 1.0 um is outside nfet_03v3_nvt} -body {
        lookup nfet_03v3_nvt ID -l 1.0 -vds 0.6 -vsb 0 -vgs 0.6
    } -returnCodes error -match glob -result {L 1.0 um is outside the range of nfet_03v3_nvt *}

    test tables-l-inside {an L just inside each end gives a current} -body {
        lmap {device l} {nfet_01v8_lvt 0.36 nfet_01v8_lvt 19.9 nfet_03v3_nvt 0.51 nfet_03v3_nvt 0.89} {
            expr {[lookup $device ID -l $l -vds 0.6 -vsb 0 -vgs 0.6] > 0}
        }
    } -result {1 1 1 1}

    test tables-vds-outside {a VDS outside the grid fails} -body {
        lookup nfet_01v8_lvt ID -l 1 -vds 0.9 -vsb 0 -vgs 0.6
    } -returnCodes error -match glob -result {VDS 0.9 V is outside the range *0.3 V to 0.6 V}

    # Check the gm/ID side of the lookup
    test tables-gmid-above-peak {a gm/ID above the peak fails} -body {
        lookup nfet_01v8_lvt VGS -l 1 -vds 0.6 -vsb 0 -gmid 40
    } -returnCodes error -match glob -result {gm/ID 40 1/V is above the peak * of nfet_01v8_lvt at L 1 um*}

    test tables-gmid-round-trip {VGS at a gm/ID gives that gm/ID back} -body {
        set vgs [lookup nfet_01v8_lvt VGS -l 1 -vds 0.6 -vsb 0 -gmid 12]
        set gmid [lookup nfet_01v8_lvt gm/ID -l 1 -vds 0.6 -vsb 0 -vgs $vgs]
        within $gmid 12 0.02
    } -result 1

    # Check interpolation in L, with the value rising and falling
    proc between {device column query} {
        set low [lookup $device $column -l 1 {*}$query]
        set high [lookup $device $column -l 4 {*}$query]
        set middle [lookup $device $column -l 2 {*}$query]
        list [expr {$low < $high ? "rising" : $low > $high ? "falling" : "equal"}] \
            [expr {min($low, $high) < $middle && $middle < max($low, $high)}]
    }

    test tables-interpolate-falling {ID at L 2 um lies between L 1 um and 4 um} -body {
        between nfet_01v8_lvt ID {-vds 0.6 -vsb 0 -vgs 0.6}
    } -result {falling 1}

    test tables-interpolate-rising {gm/gds at L 2 um lies between L 1 um and 4 um} -body {
        between nfet_01v8_lvt gm/gds {-vds 0.6 -vsb 0 -gmid 10}
    } -result {rising 1}

    # Reject tables that cannot be read
    test tables-file-missing {a missing table fails} -body {
        drs::tables::read [path tests/cases/tables_absent.csv]
    } -returnCodes error -match glob -result {*tables_absent.csv: no such file}

    test tables-not-number {a field that is not a number fails} -body {
        drs::tables::read [path tests/cases/tables_bad_number.csv]
    } -returnCodes error -match glob -result {*tables_bad_number.csv:4: ID "1.659299e-12x" is not a number}

    test tables-short-row {a short row fails} -body {
        drs::tables::read [path tests/cases/tables_short_row.csv]
    } -returnCodes error -match glob -result {*tables_short_row.csv:5: 11 fields, the header has 12}

    test tables-wrong-header {a wrong header fails} -body {
        drs::tables::read [path tests/cases/tables_bad_header.csv]
    } -returnCodes error -match glob -result {*tables_bad_header.csv:2: header "*gm/Id (1/V)*", expected *}

    test tables-no-header {a table without a header fails} -body {
        drs::tables::read [path tests/cases/tables_no_header.csv]
    } -returnCodes error -match glob -result {*tables_no_header.csv:2: no header row, found data}

    # Run the command line
    test tables-command-bad-corner {tables with a bad corner exits 2} -body {
        command tables --corner typical --out [path build/test-tables-bad]
    } -match glob -result {2 {{drs: error: unknown corner "typical"*}}}

    test tables-command-help {help lists tables} -body {
        lassign [command help] code lines
        list $code [llength [lsearch -all -regexp $lines {^\s+tables\s}]]
    } -result {0 1}

    test tables-command-lookup {lookup prints the value that the package gives} -body {
        variable folder
        table nfet_01v8_lvt
        lassign [command lookup --table [file join $folder nfet_01v8_lvt_tt.csv] --column VGS \
            --l 2 --vds 0.45 --vsb 0.1 --gmid 15] code lines
        list $code [within [lindex $lines end] \
            [lookup nfet_01v8_lvt VGS -l 2 -vds 0.45 -vsb 0.1 -gmid 15] 1e-5]
    } -result {0 1}
}
