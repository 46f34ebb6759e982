# Tables benchmark

set auto_path [linsert $auto_path 0 [file dirname [file normalize [info script]]]]
package require drs
package require cmdline
fconfigure stdout -buffering line

set options {
    {corner.arg tt "corner to time"}
    {out.arg build/bench "folder for the tables and the run folders"}
    {points.arg 20 "number of sampled points"}
    {seed.arg 1 "seed of the sample"}
}
if {[catch {array set option [cmdline::getoptions argv $options]} message]} {
    puts "bench: error: [lindex [split $message \n] 0]"
    exit 2
}
set corner $option(corner)
set folder $option(out)
file delete -force $folder

proc seconds {start} {
    expr {([clock milliseconds] - $start) / 1000.0}
}

# Run the whole short grid in one process
puts "bench: $corner tables, short grid, one ngspice process"
set start [clock milliseconds]
set paths [drs::tables::make $corner [file join $folder tables] -short 1 \
    -progress [list apply {{message} {puts "bench: $message"}}]]
set tableTime [seconds $start]

# Collect every point of the three tables
set points {}
foreach path $paths {
    set table [drs::tables::read $path]
    set device [dict get $table device]
    dict for {key curve} [dict get $table curves] {
        lassign $key w l vds vsb
        foreach vgs [dict get $curve vgs] id [dict get $curve id] {
            lappend points [list $device $w $l $vgs $vds $vsb $id]
        }
    }
}

# Draw the sample with a fixed seed
expr {srand($option(seed))}
set sample {}
while {[llength $sample] < $option(points)} {
    set index [expr {int(rand() * [llength $points])}]
    if {$index ni $sample} {
        lappend sample $index
    }
}

# Run each sampled point in its own process
set library [drs::ngspice::library]
set temperature [drs::tables::temperature $corner]
set worst 0.0
set start [clock milliseconds]
foreach index $sample {
    lassign [lindex $points $index] device w l vgs vds vsb id
    set sign [expr {[string index $device 0] eq "p" ? -1 : 1}]
    set netlist [join [list ".lib $library $corner" ".temp $temperature" \
        "vg g 0 [expr {$sign * $vgs}]" "vd d 0 [expr {$sign * $vds}]" \
        "vb b 0 [expr {-$sign * $vsb}]" \
        "x1 d g 0 b sky130_fd_pr__$device w=$w l=$l"] \n]
    set control "op\nlet point_id = @m.x1.msky130_fd_pr__$device\[id\]\nprint point_id"
    set values [drs::ngspice::run [drs::ngspice::deck "bench point $index" $netlist $control] \
        -dir [file join $folder points] -name point]
    set deviation [expr {abs([dict get $values point_id] / $id - 1.0)}]
    set worst [expr {max($worst, $deviation)}]
    puts [format "bench: point %d: %s W %g um L %g um VGS %g V VDS %g V VSB %g V, ID %.4g A (table %.4g A)" \
        $index $device $w $l $vgs $vds $vsb [dict get $values point_id] $id]
}
set pointTime [seconds $start]

# Print both times per point
set count [llength $points]
set sampled [llength $sample]
set perTable [expr {$tableTime / $count}]
set perProcess [expr {$pointTime / $sampled}]
puts [format "bench: one process: %d points in %.1f s, %.2f ms per point" \
    $count $tableTime [expr {1000.0 * $perTable}]]
puts [format "bench: one process per point: %d points in %.1f s, %.0f ms per point" \
    $sampled $pointTime [expr {1000.0 * $perProcess}]]
puts [format "bench: ratio per point %.0f, largest ID difference of the sample %.2g %%" \
    [expr {$perProcess / $perTable}] [expr {100.0 * $worst}]]
