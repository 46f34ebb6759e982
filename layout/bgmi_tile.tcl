# BGMI tile layout

source [file join [file dirname [info script]] bgmi_assembly.tcl]
assembly_start bgmi_tile

set rows 8
set columns 8
set pitch 30.0
set half 40.0
set top [expr {$rows * $pitch}]

# Place a row half and eight pixels a row
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch}]
    assembly_place bgmi_rowhalf rowhalf_$row 0 $y
    for {set column 0} {$column < $columns} {incr column} {
        assembly_place bgmi_pixel pixel_${row}_$column [expr {$half + $column * $pitch}] $y
    }
}

# Label the ports in the schematic's order
set index 1
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$half + $column * $pitch + 4.0}]
        set y [expr {$row * $pitch + 4.0}]
        assembly_pin IN_${row}_$column m5 $x $y [expr {$x + 1.0}] [expr {$y + 1.0}] $index
        incr index
    }
}
for {set column 0} {$column < $columns} {incr column} {
    set x [expr {$half + $column * $pitch + 0.95}]
    assembly_pin COL_$column m2 [expr {$x - 0.15}] [expr {$top - 0.6}] [expr {$x + 0.15}] $top $index
    incr index
}
foreach {name y} {SELB 2.84 RSTB 2.21 IBIAS 8.0} {
    set height [expr {$name eq "IBIAS" ? 0.4 : 0.33}]
    for {set row 0} {$row < $rows} {incr row} {
        set centre [expr {$row * $pitch + $y}]
        assembly_pin ${name}_$row m3 0 [expr {$centre - $height / 2}] 0.5 \
            [expr {$centre + $height / 2}] $index
        incr index
    }
}
foreach {name x} {VCOM 1.6 VRST 2.25 VDD 2.9 VSS 0.95} {
    assembly_pin $name m2 [expr {$x - 0.15}] [expr {$top - 0.6}] [expr {$x + 0.15}] $top $index
    incr index
}

assembly_finish
