# BGMI slice layout

source [file join [file dirname [info script]] bgmi_assembly.tcl]
assembly_start bgmi_slice

# Place the row half and one pixel as in a tile row
set half 40.0
assembly_place bgmi_rowhalf rowhalf 0 0
assembly_place bgmi_pixel pixel $half 0

# Label the ports in the schematic's order
assembly_pin IN m5 [expr {$half + 4.0}] 4.0 [expr {$half + 5.0}] 5.0 1
assembly_pin INT m3 [expr {$half + 4.0}] 22.8 [expr {$half + 4.3}] 23.3 2
assembly_pin COL m2 [expr {$half + 0.8}] 29.4 [expr {$half + 1.1}] 30.0 3
assembly_pin SELB m3 0 2.675 0.5 3.005 4
assembly_pin RSTB m3 0 2.045 0.5 2.375 5
assembly_pin IBIAS m3 0 7.8 0.5 8.2 6
assembly_pin VCOM m2 1.45 29.4 1.75 30.0 7
assembly_pin VRST m2 2.1 29.4 2.4 30.0 8
assembly_pin VDD m2 2.75 29.4 3.05 30.0 9
assembly_pin VSS m2 0.8 29.4 1.1 30.0 10

assembly_finish
