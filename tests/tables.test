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
        drs::tables::lookup [table $device] $column -w 1 {*}$args
    }

    # Take a table of the full grid, which make tables writes into build/tables
    variable full [dict create]
    proc fullTable {device corner} {
        variable full
        set key ${device}_$corner
        if {![dict exists $full $key]} {
            set path [path build/tables/$key.csv]
            if {![file exists $path]} {
                error "$path is missing, run make tables first"
            }
            dict set full $key [drs::tables::read $path]
        }
        dict get $full $key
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
            dict get [table $device] count
        }
    } -result {800 800 248}

    test tables-one-model-load {the corner's deck holds exactly one .lib line} -body {
        set lines [split [drs::tables::deck tt short] \n]
        llength [lsearch -all -regexp $lines {^\s*\.lib\s}]
    } -result 1

    test tables-run-cleaned {a good run leaves the three tables and no run folder} -body {
        variable folder
        table nfet_01v8_lvt
        lsort [glob -nocomplain -tails -directory $folder *]
    } -result {nfet_01v8_lvt_tt.csv nfet_03v3_nvt_tt.csv pfet_01v8_lvt_tt.csv}

    test tables-first-line {the first line names the command, the models, the temperature and the grid} -body {
        set table [table pfet_01v8_lvt]
        list [dict get $table device] [dict get $table corner] [dict get $table temperature] \
            [dict get $table grid]
    } -result {pfet_01v8_lvt tt 27 short}

    # Give the sign notes of a table's first line and whether it holds a VGS or VTH below zero
    proc signNotes {path table} {
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        set negative [expr {[tcl::mathfunc::min {*}[dict get $table vgs]] < 0}]
        dict for {key curve} [dict get $table curves] {
            if {[tcl::mathfunc::min {*}[dict get $curve vth]] < 0} {
                set negative 1
            }
        }
        list [string match "*VGS and VTH keep their sign*" $first] \
            [string match "*values are magnitudes referred to the source*" $first] $negative
    }

    test tables-sign-note {only the nvt table keeps the signs of VGS and VTH and holds values below zero, only the pfet's holds magnitudes} -body {
        variable folder
        lmap device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
            signNotes [file join $folder ${device}_tt.csv] [table $device]
        }
    } -result {{0 0 0} {0 1 0} {1 0 1}}

    test tables-sign-note-full {the full tables of every corner carry the sign notes of their own device} -body {
        set result {}
        foreach corner [drs::tables::corners] {
            foreach device {nfet_01v8_lvt pfet_01v8_lvt nfet_03v3_nvt} {
                lappend result [signNotes [path build/tables/${device}_$corner.csv] \
                    [fullTable $device $corner]]
            }
        }
        puts "tables.test: sign notes of the full tables, keep-sign, magnitudes, below zero: $result"
        return $result
    } -result [lrepeat 3 {0 0 0} {0 1 0} {1 0 1}]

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

    # Check each edge of the grid, just inside and just past
    test tables-l-below-lvt {L 0.3499 um is outside nfet_01v8_lvt} -body {
        lookup nfet_01v8_lvt ID -l 0.3499 -vds 0.6 -vsb 0 -vgs 0.6
    } -returnCodes error -match glob -result {L 0.3499 um is outside the range of nfet_01v8_lvt *0.35 um to 20 um}

    test tables-l-above-lvt {L 20.001 um is outside nfet_01v8_lvt} -body {
        lookup nfet_01v8_lvt ID -l 20.001 -vds 0.6 -vsb 0 -vgs 0.6
    } -returnCodes error -match glob -result {L 20.001 um is outside the range of nfet_01v8_lvt *}

    test tables-l-below-nvt {L 0.4999 um is outside nfet_03v3_nvt} -body {
        lookup nfet_03v3_nvt ID -l 0.4999 -vds 0.6 -vsb 0 -vgs 0.6
    } -returnCodes error -match glob -result {L 0.4999 um is outside the range of nfet_03v3_nvt *0.5 um to 0.9 um}

    test tables-l-above-nvt {L 0.9001 um is outside nfet_03v3_nvt} -body {
        lookup nfet_03v3_nvt ID -l 0.9001 -vds 0.6 -vsb 0 -vgs 0.6
    } -returnCodes error -match glob -result {L 0.9001 um is outside the range of nfet_03v3_nvt *}

    test tables-l-inside {an L just inside each end gives a current} -body {
        lmap {device l} {nfet_01v8_lvt 0.3501 nfet_01v8_lvt 19.999 nfet_03v3_nvt 0.5001 nfet_03v3_nvt 0.8999} {
            expr {[lookup $device ID -l $l -vds 0.6 -vsb 0 -vgs 0.6] > 0}
        }
    } -result {1 1 1 1}

    test tables-w-outside {a W past either end of the widths fails} -body {
        lmap w {0.4199 1.001} {
            catch {drs::tables::lookup [table nfet_01v8_lvt] ID -w $w -l 1 -vds 0.6 -vsb 0 -vgs 0.6} message
            string match "W $w um is outside the range of nfet_01v8_lvt *0.42 um to 1 um" $message
        }
    } -result {1 1}

    test tables-vds-outside {a VDS just past either end of the grid fails} -body {
        lmap vds {0.2999 0.6001} {
            catch {lookup nfet_01v8_lvt ID -l 1 -vds $vds -vsb 0 -vgs 0.6} message
            string match "VDS $vds V is outside the range *0.3 V to 0.6 V" $message
        }
    } -result {1 1}

    test tables-vsb-outside {a VSB just past either end of the grid fails} -body {
        lmap vsb {-0.0001 0.2001} {
            catch {lookup nfet_01v8_lvt ID -l 1 -vds 0.6 -vsb $vsb -vgs 0.6} message
            string match "VSB $vsb V is outside the range *0 V to 0.2 V" $message
        }
    } -result {1 1}

    test tables-vsb-inside {a VSB just inside the grid gives a current} -body {
        expr {[lookup nfet_01v8_lvt ID -l 1 -vds 0.6 -vsb 0.1999 -vgs 0.6] > 0}
    } -result 1

    test tables-vgs-outside {a VGS just past either end of the sweep fails} -body {
        lmap vgs {-0.0001 1.2001} {
            catch {lookup nfet_01v8_lvt ID -l 1 -vds 0.6 -vsb 0 -vgs $vgs} message
            string match "VGS $vgs V is outside 0 V to 1.2 V of nfet_01v8_lvt at W 1 um, L 1 um*" $message
        }
    } -result {1 1}

    # Check the gm/ID side of the lookup
    test tables-gmid-above-peak {a gm/ID above the peak fails} -body {
        lookup nfet_01v8_lvt VGS -l 1 -vds 0.6 -vsb 0 -gmid 40
    } -returnCodes error -match glob -result {gm/ID 40 1/V is above the peak * of nfet_01v8_lvt at W 1 um, L 1 um*}

    test tables-gmid-below-lowest {a gm/ID under the lowest value fails} -body {
        lookup nfet_01v8_lvt VGS -l 1 -vds 0.6 -vsb 0 -gmid 0.5
    } -returnCodes error -match glob -result {gm/ID 0.5 1/V is below the lowest value * of nfet_01v8_lvt at W 1 um, L 1 um*}

    test tables-gmid-round-trip {VGS at a gm/ID gives that gm/ID back} -body {
        set vgs [lookup nfet_01v8_lvt VGS -l 1 -vds 0.6 -vsb 0 -gmid 12]
        set gmid [lookup nfet_01v8_lvt gm/ID -l 1 -vds 0.6 -vsb 0 -vgs $vgs]
        within $gmid 12 0.002
    } -result 1

    # Make up a table of one curve whose gm/ID has two maxima
    proc madeUp {gmids} {
        set vgs {}
        set id {}
        set gm {}
        set position 0
        foreach gmid $gmids {
            lappend vgs [expr {0.1 * $position}]
            lappend id 1e-6
            lappend gm [expr {$gmid * 1e-6}]
            incr position
        }
        set count [llength $gmids]
        set curve [dict create vgs $vgs id $id gm $gm gds [lrepeat $count 1e-8] \
            vth [lrepeat $count 0.4] vdsat [lrepeat $count 0.1] gmb [lrepeat $count 2e-7] \
            cgg [lrepeat $count 2e-15] cgs [lrepeat $count 1.5e-15] cgd [lrepeat $count 3e-16] \
            cdd [lrepeat $count 4e-16]]
        dict create path made-up device nfet_01v8_lvt corner tt temperature 27 grid made-up \
            w 1 l 1 vds 0.6 vsb 0 vgs $vgs count $count \
            curves [dict create [drs::tables::Key 1 1 0.6 0] $curve]
    }

    test tables-peak-later {the search walks down from the higher, later maximum} -body {
        set vgs [drs::tables::lookup [madeUp {10 20 15 25 12 8}] VGS -w 1 -l 1 -vds 0.6 -vsb 0 -gmid 18]
        expr {$vgs > 0.3 && $vgs < 0.4}
    } -result 1

    test tables-peak-earlier {the search walks down from the higher, earlier maximum} -body {
        set vgs [drs::tables::lookup [madeUp {10 25 15 20 12 8}] VGS -w 1 -l 1 -vds 0.6 -vsb 0 -gmid 18]
        expr {$vgs > 0.1 && $vgs < 0.2}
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

    # Reject wrong arguments
    test tables-args-both {both -gmid and -vgs fail} -body {
        lookup nfet_01v8_lvt VGS -l 1 -vds 0.6 -vsb 0 -gmid 10 -vgs 0.5
    } -returnCodes error -match glob -result {give either -gmid or -vgs, not both or neither*}

    test tables-args-neither {neither -gmid nor -vgs fails} -body {
        lookup nfet_01v8_lvt VGS -l 1 -vds 0.6 -vsb 0
    } -returnCodes error -match glob -result {give either -gmid or -vgs, not both or neither*}

    test tables-args-column {an unknown column fails} -body {
        lookup nfet_01v8_lvt cgb -l 1 -vds 0.6 -vsb 0 -vgs 0.5
    } -returnCodes error -match glob -result {unknown column "cgb" *}

    test tables-args-not-number {a value that is not a number fails} -body {
        lookup nfet_01v8_lvt ID -l 1u -vds 0.6 -vsb 0 -vgs 0.5
    } -returnCodes error -result {L "1u" is not a number}

    test tables-args-no-width {a lookup without -w fails} -body {
        drs::tables::lookup [table nfet_01v8_lvt] ID -l 1 -vds 0.6 -vsb 0 -vgs 0.5
    } -returnCodes error -match glob -result {missing -w, use: *}

    test tables-args-odd {an option without its value fails} -body {
        lookup nfet_01v8_lvt ID -l 1 -vds 0.6 -vsb 0 -vgs
    } -returnCodes error -match glob -result {wrong arguments, use: *}

    # Reject tables that cannot be read
    test tables-file-missing {a missing table fails} -body {
        drs::tables::read [path tests/cases/tables_absent.csv]
    } -returnCodes error -match glob -result {*tables_absent.csv: no such file}

    test tables-not-number {a field that is not a number fails} -body {
        drs::tables::read [path tests/cases/tables_bad_number.csv]
    } -returnCodes error -match glob -result {*tables_bad_number.csv:4: ID "*x" is not a number}

    test tables-short-row {a short row fails} -body {
        drs::tables::read [path tests/cases/tables_short_row.csv]
    } -returnCodes error -match glob -result {*tables_short_row.csv:5: 17 fields, the header has 18}

    test tables-bad-cgd {a cgd that is not a number fails} -body {
        drs::tables::read [path tests/cases/tables_bad_cgd.csv]
    } -returnCodes error -match glob -result {*tables_bad_cgd.csv:4: cgd "9.367027e-17e" is not a number}

    test tables-wrong-header {a wrong header fails} -body {
        drs::tables::read [path tests/cases/tables_bad_header.csv]
    } -returnCodes error -match glob -result {*tables_bad_header.csv:2: header "*gm/Id (1/V)*", expected *}

    test tables-no-header {a table without a header fails} -body {
        drs::tables::read [path tests/cases/tables_no_header.csv]
    } -returnCodes error -match glob -result {*tables_no_header.csv:2: no header row, found data}

    # Write a copy of the short nfet table with its lines changed
    proc changed {name script} {
        variable folder
        set channel [open [file join $folder nfet_01v8_lvt_tt.csv] r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set lines [apply [list lines $script] $lines]
        set out [file join $folder changed $name.csv]
        file mkdir [file dirname $out]
        set channel [open $out w]
        puts $channel [join $lines \n]
        close $channel
        return $out
    }

    proc readChanged {name script} {
        table nfet_01v8_lvt
        drs::tables::read [changed $name $script]
    }

    test tables-cut-short {a table cut after its line 300 fails} -body {
        readChanged cut {lrange $lines 0 299}
    } -returnCodes error -match glob -result {*cut.csv: the curve at W 0.42 um, L 4 um, VDS 0.6 V, VSB 0.2 V holds 23 of 25 VGS points}

    test tables-row-missing {a table without the row at W 1 um, L 1 um, VGS 0.5 V, VDS 0.6 V, VSB 0 fails} -body {
        readChanged missing {lsearch -all -inline -not -glob $lines 1,1,0.5,0.6,0,*}
    } -returnCodes error -match glob -result {*missing.csv: the curve at W 1 um, L 1 um, VDS 0.6 V, VSB 0 V holds 24 of 25 VGS points}

    test tables-row-repeated {a row given twice fails} -body {
        readChanged repeated {linsert $lines 10 [lindex $lines 5]}
    } -returnCodes error -match glob -result {*repeated.csv:11: repeats the point of line 6}

    test tables-row-extra {a row off the VGS points fails} -body {
        readChanged extra {
            set fields [split [lindex $lines 5] ,]
            lappend lines [join [lreplace $fields 2 2 0.1234] ,]
        }
    } -returnCodes error -match glob -result {*extra.csv:803: VGS 0.1234 V at W 0.42 um, L 0.35 um, VDS 0.3 V, VSB 0 V is off the grid}

    test tables-curve-off-grid {a curve at a VDS that the grid does not hold fails} -body {
        readChanged vds {
            lmap line $lines {
                set fields [split $line ,]
                if {[lindex $fields 0] eq "2" || [llength $fields] != 18 || [lindex $fields 3] ne "0.3"} {
                    set line
                } else {
                    join [lreplace $fields 3 3 0.35] ,
                }
            }
        }
    } -returnCodes error -match glob -result {*vds.csv:3: W 0.42 um, L 0.35 um, VDS 0.35 V, VSB 0 V is off the grid short}

    test tables-id-not-positive {an ID of zero fails} -body {
        readChanged zero {
            set fields [split [lindex $lines 7] ,]
            lreplace $lines 7 7 [join [lreplace $fields 5 5 0] ,]
        }
    } -returnCodes error -match glob -result {*zero.csv:8: ID 0 is not positive}

    test tables-new-not-positive {a gmb or capacitance of zero fails} -body {
        lmap column {gmb cgg cgs cgd cdd} index {13 14 15 16 17} {
            catch {readChanged zero-$column [format {
                set fields [split [lindex $lines 7] ,]
                lreplace $lines 7 7 [join [lreplace $fields %d %d 0] ,]
            } $index $index]} message
            string match "*zero-$column.csv:8: $column 0 is not positive" $message
        }
    } -result {1 1 1 1 1}

    test tables-new-not-number {a garbled gmb or capacitance fails} -body {
        lmap column {gmb cgg cgs cgd cdd} index {13 14 15 16 17} {
            catch {readChanged garbled-$column [format {
                set fields [split [lindex $lines 7] ,]
                lreplace $lines 7 7 [join [lreplace $fields %d %d [lindex $fields %d]x] ,]
            } $index $index $index]} message
            string match "*garbled-$column.csv:8: $column \"*x\" is not a number" $message
        }
    } -result {1 1 1 1 1}

    test tables-device-unknown {a table of a device that the tables do not know fails} -body {
        readChanged nokit {lreplace $lines 0 0 [string map {"device nfet_01v8_lvt" "device nokit"} [lindex $lines 0]]}
    } -returnCodes error -match glob -result {*nokit.csv:1: device "nokit" is not one that the tables know*}

    test tables-corner-unknown {a table of a corner that the tables do not know fails} -body {
        readChanged corner {lreplace $lines 0 0 [string map {"section tt" "section typical"} [lindex $lines 0]]}
    } -returnCodes error -match glob -result {*corner.csv:1: unknown corner "typical"*}

    test tables-temperature-wrong {a table at another temperature than its corner's fails} -body {
        readChanged hot {lreplace $lines 0 0 [string map {"temperature 27 C" "temperature 85 C"} [lindex $lines 0]]}
    } -returnCodes error -match glob -result {*hot.csv:1: temperature 85 C, corner tt is at 27 C}

    test tables-grid-unknown {a table of a grid that the tables do not know fails} -body {
        readChanged grid {lreplace $lines 0 0 [string map {"grid short" "grid fine"} [lindex $lines 0]]}
    } -returnCodes error -match glob -result {*grid.csv:1: unknown grid "fine"*}

    test tables-first-line-missing {a table without its first line fails} -body {
        readChanged bare {lrange $lines 1 end}
    } -returnCodes error -match glob -result {*bare.csv:1: no first line naming the device, corner and grid}

    # Check the data that ngspice writes, on a grid of its own
    variable dataGrid {w {nfet_01v8_lvt {1}} l {nfet_01v8_lvt {1}} vgs {nfet_01v8_lvt {0 0.1 0.05}}
        vds {0.3} vsb {0}}

    proc data {name lines} {
        variable folder
        set path [file join $folder data $name.dat]
        file mkdir [file dirname $path]
        set channel [open $path w]
        puts $channel [join $lines \n]
        close $channel
        return $path
    }

    proc readData {name lines} {
        variable dataGrid
        drs::tables::readData [data $name $lines] nfet_01v8_lvt 1 1 $dataGrid
    }

    # Give one data row: bias, ID, gm, gds, VTH, VDSAT, gmbs, then the
    # intrinsic cgg, cgs, cgd and cdd, the overlaps and the drain junction.
    # The overlaps and the junction are equal, so that a total can be made
    # exactly zero.
    proc dataRow {vgs {id 1e-9} args} {
        set values [dict create gmbs 4e-9 cgg 4e-15 cgs -3e-15 cgd -5e-18 cdd 6e-18]
        set values [dict merge $values $args]
        format "%g 0.3 0 %g 2e-8 1e-10 0.4 0.05 %s %s %s %s %s 2.5e-16 2.5e-16 0 2.5e-16" $vgs $id \
            {*}[dict values $values]
    }

    variable dataHeader "v-sweep [join [drs::tables::vectors nfet_01v8_lvt 1 1]]"

    test tables-data-good {a data file of the whole grid is read} -body {
        variable dataHeader
        llength [readData good [list $dataHeader [dataRow 0] [dataRow 0.05] [dataRow 0.1]]]
    } -result 3

    test tables-data-columns {a data file with other columns fails} -body {
        readData columns [list "v-sweep v(d) v(b) id gm gds vth vdsat" [dataRow 0]]
    } -returnCodes error -match glob -result {*columns.dat:1: columns "v-sweep v(d) *", expected *}

    test tables-data-fields {a data row with a field too few fails} -body {
        variable dataHeader
        readData fields [list $dataHeader [join [lrange [dataRow 0] 0 end-1]]]
    } -returnCodes error -match glob -result {*fields.dat:2: 16 fields, expected 17}

    test tables-data-not-number {a data field that is not a number fails} -body {
        variable dataHeader
        readData number [list $dataHeader [lreplace [dataRow 0] 5 5 nan?]]
    } -returnCodes error -match glob -result {*number.dat:2: *gds\] "nan?" is not a number}

    test tables-data-extra {a data file with more rows than the grid fails} -body {
        variable dataHeader
        readData extra [list $dataHeader [dataRow 0] [dataRow 0.05] [dataRow 0.1] [dataRow 0.1]]
    } -returnCodes error -match glob -result {*extra.dat:5: more rows than the grid asks for (3)}

    test tables-data-few {a data file with fewer rows than the grid fails} -body {
        variable dataHeader
        readData few [list $dataHeader [dataRow 0] [dataRow 0.05]]
    } -returnCodes error -match glob -result {*few.dat: 2 rows, the grid asks for 3}

    test tables-data-bias {a data row off the grid's bias fails} -body {
        variable dataHeader
        readData bias [list $dataHeader [dataRow 0] [dataRow 0.06] [dataRow 0.1]]
    } -returnCodes error -match glob -result {*bias.dat:3: bias VGS 0.06 VDS 0.3 VSB *, the grid asks for VGS 0.05 VDS 0.3 VSB 0}

    test tables-data-id {a data row with ID at zero fails} -body {
        variable dataHeader
        readData id [list $dataHeader [dataRow 0 0] [dataRow 0.05] [dataRow 0.1]]
    } -returnCodes error -match glob -result {*id.dat:2: ID 0 is not positive}

    test tables-data-new-not-positive {a data row whose gmb or total capacitance is zero fails} -body {
        variable dataHeader
        lmap {column parameter value} {gmb gmbs 0 cgg cgg -5e-16 cgs cgs 2.5e-16 cgd cgd 2.5e-16
                cdd cdd -5e-16} {
            catch {readData zero-$column [list $dataHeader [dataRow 0 1e-9 $parameter $value] \
                [dataRow 0.05] [dataRow 0.1]]} message
            string match "*zero-$column.dat:2: $column 0* is not positive" $message
        }
    } -result {1 1 1 1 1}

    test tables-data-new-not-number {a garbled gmbs, capacitance, overlap or junction fails} -body {
        variable dataHeader
        lmap index {8 9 10 11 12 13 14 15 16} {
            set row [dataRow 0]
            catch {readData garbled-$index [list $dataHeader \
                [lreplace $row $index $index [lindex $row $index]?] [dataRow 0.05] [dataRow 0.1]]} message
            set parameter [lindex $drs::tables::parameters $index-3]
            string match "*garbled-$index.dat:2: *\\\[$parameter\\\] \"*?\" is not a number" $message
        }
    } -result {1 1 1 1 1 1 1 1 1}

    test tables-data-missing {a data file that ngspice did not write fails} -body {
        variable dataGrid
        drs::tables::readData [path build/test-tables/data/absent.dat] nfet_01v8_lvt 1 1 $dataGrid
    } -returnCodes error -match glob -result {*absent.dat: no such file (ngspice wrote no data)}

    # Leave nothing behind after a failed run
    test tables-no-kit {tables with the kit missing fail and leave no folder} -setup {
        set saved [array get ::env PDK_ROOT]
        set ::env(PDK_ROOT) /nokit
        set out [path build/test-tables-nokit]
        file delete -force $out
    } -body {
        list [catch {drs::tables::make tt $out -short 1} message] $message [file exists $out]
    } -cleanup {
        unset ::env(PDK_ROOT)
        array set ::env $saved
    } -match glob -result {1 {ngspice: no model library at /nokit/*} 0}

    test tables-no-ngspice {tables without ngspice fail and leave no folder} -setup {
        set saved $drs::ngspice::program
        set drs::ngspice::program ngspice-not-here
        set out [path build/test-tables-noprogram]
        file delete -force $out
    } -body {
        list [catch {drs::tables::make tt $out -short 1} message] $message [file exists $out]
    } -cleanup {
        set drs::ngspice::program $saved
    } -match glob -result {1 {ngspice: 'ngspice-not-here' is not on PATH*} 0}

    test tables-failed-run {a run that prints nothing writes no table and keeps only its named run} -setup {
        set saved $drs::ngspice::program
        set drs::ngspice::program true
        set out [path build/test-tables-silent]
        file delete -force $out
    } -body {
        catch {drs::tables::make tt $out -short 1} message
        list [string match "*printed no name = value line*" $message] \
            [llength [glob -nocomplain -directory $out *.csv *.partial]] \
            [llength [glob -nocomplain -directory [file join $out run] *]]
    } -cleanup {
        set drs::ngspice::program $saved
    } -result {1 0 1}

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
            --w 1 --l 2 --vds 0.45 --vsb 0.1 --gmid 15] code lines
        list $code [within [lindex $lines end] \
            [lookup nfet_01v8_lvt VGS -l 2 -vds 0.45 -vsb 0.1 -gmid 15] 1e-5]
    } -result {0 1}

    # Hold the full tables to an .op of the same device between grid points
    variable accuracyPoints {
        {nfet_01v8_lvt tt 1 7.191 0.1774 0.6785 0.2186}
        {pfet_01v8_lvt ss 1 17.423 0.828 0.2037 0.1801}
        {nfet_03v3_nvt tt 1 0.676 0.0273 0.7209 0.0354}
        {nfet_01v8_lvt tt 1 16.295 0.5762 0.1702 0.1575}
    }

    # Draw six more points over the whole table range with a fixed seed
    proc drawPoints {seed count} {
        expr {srand($seed)}
        set grid [drs::tables::grid full]
        set points {}
        for {set index 0} {$index < $count} {incr index} {
            set device [lindex [drs::tables::devices] [expr {int(rand() * 3)}]]
            set corner [lindex [drs::tables::corners] [expr {int(rand() * 3)}]]
            set widths [dict get $grid w $device]
            set w [lindex $widths [expr {int(rand() * [llength $widths])}]]
            set lengths [dict get $grid l $device]
            set low [expr {log([lindex $lengths 0])}]
            set l [format %.4g [expr {exp($low + rand() * (log([lindex $lengths end]) - $low))}]]
            set vgs [format %.4f [expr {$device eq "nfet_03v3_nvt" ? -0.2 + rand() * 1.2 : 0.05 + rand() * 0.95}]]
            set vds [format %.4f [expr {0.05 + rand() * 1.15}]]
            set vsb [format %.4f [expr {rand() * 0.4}]]
            lappend points [list $device $corner $w $l $vgs $vds $vsb]
        }
        return $points
    }
    lappend accuracyPoints {*}[drawPoints 2026 6]

    # Run one .op deck per corner with every point of that corner
    variable accuracy {}
    proc accuracyReference {} {
        variable accuracy
        variable accuracyPoints
        if {$accuracy ne ""} {
            return $accuracy
        }
        set library [drs::ngspice::library]
        foreach corner [drs::tables::corners] {
            set netlist [list ".lib $library $corner" ".temp [drs::tables::temperature $corner]"]
            set control {op}
            set number 0
            foreach point $accuracyPoints {
                incr number
                lassign $point device pointCorner w l vgs vds vsb
                if {$pointCorner ne $corner} {
                    continue
                }
                set sign [expr {[string index $device 0] eq "p" ? -1 : 1}]
                lappend netlist "vg$number g$number 0 [expr {$sign * $vgs}]" \
                    "vd$number d$number 0 [expr {$sign * $vds}]" \
                    "vb$number b$number 0 [expr {-$sign * $vsb}]" \
                    "x$number d$number g$number 0 b$number sky130_fd_pr__$device w=$w l=$l"
                foreach name {id gm gds} {
                    lappend control "let ${name}_$number = abs(@m.x$number.msky130_fd_pr__$device\[$name\])" \
                        "print ${name}_$number"
                }
            }
            if {[llength $control] == 1} {
                continue
            }
            puts "tables.test: running the .op deck of the accuracy points at $corner"
            set accuracy [dict merge $accuracy [drs::ngspice::run \
                [drs::ngspice::deck "accuracy points at $corner" [join $netlist \n] [join $control \n]] \
                -dir [path build/test-tables/accuracy] -name accuracy_$corner]]
        }
        return $accuracy
    }

    set number 0
    foreach point $accuracyPoints {
        incr number
        lassign $point device corner w l vgs vds vsb
        test tables-accuracy-$number "$device $corner W $w L $l VGS $vgs VDS $vds VSB $vsb:\
                ID, gm and gm/ID within 2 %, gds within 5 % of an .op" -body [format {
            lassign {%s} device corner w l vgs vds vsb
            set number %d
            set reference [accuracyReference]
            set table [fullTable $device $corner]
            set query [list -w $w -l $l -vds $vds -vsb $vsb -vgs $vgs]
            set errors {}
            foreach {column name limit} {ID id 0.02 gm gm 0.02 gds gds 0.05} {
                set simulated [dict get $reference ${name}_$number]
                set value [drs::tables::lookup $table $column {*}$query]
                dict set errors $column [expr {$value / $simulated - 1.0}]
            }
            set simulated [expr {[dict get $reference gm_$number] / [dict get $reference id_$number]}]
            dict set errors gm/ID [expr {[drs::tables::lookup $table gm/ID {*}$query] / $simulated - 1.0}]
            puts "tables.test: point $number, $device $corner: [join [lmap {column error} $errors {
                format {%%s %%+.2f %%%%} $column [expr {100 * $error}]}] {, }]"
            lmap {column error} $errors {
                expr {abs($error) <= ($column eq "gds" ? 0.05 : 0.02)}
            }
        } $point $number] -result {1 1 1 1}
    }

    # Hold a narrow device to its own table, not to W = 1 um scaled
    test tables-width {at W 0.42 um the table agrees with an .op, where the W = 1 um table scaled is off} -body {
        set library [drs::ngspice::library]
        set netlist [join [list ".lib $library tt" ".temp 27" \
            "vgn gn 0 0.5" "vdn dn 0 0.6" "xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8" \
            "vgp gp 0 -0.5" "vdp dp 0 -0.6" "xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8"] \n]
        set control "op\nlet narrown = -i(vdn)\nlet narrowp = i(vdp)\nprint narrown narrowp"
        set values [drs::ngspice::run [drs::ngspice::deck "narrow devices" $netlist $control] \
            -dir [path build/test-tables/width] -name width]
        set result {}
        foreach device {nfet_01v8_lvt pfet_01v8_lvt} channel {n p} {
            set table [fullTable $device tt]
            set query {-l 8 -vds 0.6 -vsb 0 -vgs 0.5}
            set narrow [drs::tables::lookup $table ID -w 0.42 {*}$query]
            set scaled [expr {0.42 * [drs::tables::lookup $table ID -w 1 {*}$query]}]
            set simulated [dict get $values narrow$channel]
            puts [format "tables.test: %s W 0.42 um ID %.4g A, .op %.4g A, W 1 um scaled %.4g A" \
                $device $narrow $simulated $scaled]
            lappend result [within $narrow $simulated 0.02] [expr {![within $scaled $simulated 0.05]}]
        }
        return $result
    } -result {1 1 1 1}

    # Take the lower bin's point between the two sides of the nvt step
    test tables-nvt-step {an nfet_03v3_nvt L just under 0.6 um takes the lower bin} -body {
        set table [fullTable nfet_03v3_nvt tt]
        set query {-w 1 -vds 0.6 -vsb 0 -vgs 0.3}
        set below [drs::tables::lookup $table ID -l 0.599 {*}$query]
        set edge [drs::tables::lookup $table ID -l 0.6 {*}$query]
        set between [drs::tables::lookup $table ID -l 0.5995 {*}$query]
        list [expr {$between == $below}] [expr {abs($edge / $below - 1) > 0.1}]
    } -result {1 1}

    # Run an .op and an .ac of one nfet and one pfet between grid points, in
    # three copies each with the AC drive on the gate, the drain or the source
    variable devicePoints {
        n {nfet_01v8_lvt 1 2.2 0.4625 0.45 0.1}
        p {pfet_01v8_lvt 1 5.5 0.5375 0.7 0.3}
    }
    variable deviceValues {}
    proc deviceReference {} {
        variable deviceValues
        variable devicePoints
        if {$deviceValues ne ""} {
            return $deviceValues
        }
        set netlist [list ".lib [drs::ngspice::library] tt" ".temp 27"]
        set control {op}
        set measures {}
        set steps {}
        dict for {channel point} $devicePoints {
            lassign $point device w l vgs vds vsb
            set sign [expr {$channel eq "n" ? 1 : -1}]
            foreach copy {g d s} {
                set name $copy$channel
                set drive [dict create g {} d {} s {}]
                dict set drive $copy " ac 1"
                lappend netlist "vg_$name g_$name 0 [expr {$sign * $vgs}][dict get $drive g]" \
                    "vd_$name d_$name 0 [expr {$sign * $vds}][dict get $drive d]" \
                    "vs_$name s_$name 0 0[dict get $drive s]" \
                    "vb_$name b_$name 0 [expr {-$sign * $vsb}]" \
                    "x_$name d_$name g_$name s_$name b_$name sky130_fd_pr__$device w=$w l=$l"
            }
            set instance "@m.x_g$channel.msky130_fd_pr__$device"
            foreach parameter {id gmbs cgg cgs cgd cdd cgso cgdo cgbo capbd} {
                lappend control "let ${parameter}_$channel = $instance\[$parameter\]" \
                    "print ${parameter}_$channel"
            }

            # The gate current gives cgg, cgd and cgs, the drain current cdd
            lappend measures "let ac_cgg_$channel = -imag(i(vg_g$channel)) / (2 * pi * 1e6)" \
                "let ac_cgd_$channel = imag(i(vg_d$channel)) / (2 * pi * 1e6)" \
                "let ac_cgs_$channel = imag(i(vg_s$channel)) / (2 * pi * 1e6)" \
                "let ac_cdd_$channel = -imag(i(vd_d$channel)) / (2 * pi * 1e6)" \
                "print ac_cgg_$channel ac_cgd_$channel ac_cgs_$channel ac_cdd_$channel"

            # Step VSB down and up by 1 mV for gmb
            foreach side {near far} step {-0.001 0.001} {
                lappend steps "alter vb_g$channel dc = [expr {-$sign * ($vsb + $step)}]" op \
                    "let ${side}_$channel = $instance\[id\]" "print ${side}_$channel"
            }
            lappend steps "alter vb_g$channel dc = [expr {-$sign * $vsb}]"
        }
        lappend control "ac lin 1 1e6 1e6" {*}$measures {*}$steps
        puts "tables.test: running the .op and .ac deck of one nfet and one pfet between grid points"
        set deviceValues [drs::ngspice::run [drs::ngspice::deck "device data between grid points" \
            [join $netlist \n] [join $control \n]] -dir [path build/test-tables/device] -name device]
        return $deviceValues
    }

    # Give a new column of the full tt table and its two references at one point
    proc deviceColumn {channel column} {
        variable devicePoints
        set values [deviceReference]
        lassign [dict get $devicePoints $channel] device w l vgs vds vsb
        set value [drs::tables::lookup [fullTable $device tt] $column -w $w -l $l -vds $vds \
            -vsb $vsb -vgs $vgs]
        foreach name {gmbs cgg cgs cgd cdd cgso cgdo cgbo capbd near far} {
            set $name [dict get $values ${name}_$channel]
        }
        switch -- $column {
            gmb {
                set direct $gmbs
                set other [expr {($near - $far) / 0.002}]
            }
            cgg {set direct [expr {$cgg + $cgso + $cgdo + $cgbo}]}
            cgs {set direct [expr {$cgso - $cgs}]}
            cgd {set direct [expr {$cgdo - $cgd}]}
            cdd {set direct [expr {$cdd + $cgdo + $capbd}]}
        }
        if {$column ne "gmb"} {
            set other [dict get $values ac_${column}_$channel]
        }
        puts [format "tables.test: %s %s %.5g, .op %.5g (%+.2f %%), %s %.5g (%+.2f %%)" $device \
            $column $value $direct [expr {100 * ($value / $direct - 1)}] \
            [expr {$column eq "gmb" ? "bulk step" : ".ac"}] $other [expr {100 * ($value / $other - 1)}]]
        list $value $direct $other
    }

    # Hold gmb and each capacitance to the .op and to a second measure
    foreach {column limit measure} {gmb 0.02 "a 2 mV step of VSB" cgg 0.02 ".ac at 1 MHz"
            cgs 0.02 ".ac at 1 MHz" cgd 0.02 ".ac at 1 MHz" cdd 0.02 ".ac at 1 MHz"} {
        test tables-op-$column "$column of nfet_01v8_lvt and pfet_01v8_lvt between grid points agrees\
                with the .op and $measure within [expr {round($limit * 100)}] %" -body [format {
            set result {}
            foreach channel {n p} {
                lassign [deviceColumn $channel %s] value direct other
                lappend result [within $value $direct %s] [within $value $other %s]
            }
            return $result
        } $column $limit $limit] -result {1 1 1 1}
    }
}
