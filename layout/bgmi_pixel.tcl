# BGMI pixel layout

source [file join [file dirname [info script]] bgmi_draw.tcl]
draw_start bgmi_pixel devices

# Row lines on metal3, out from under the MIM plates
set track [row_lines 30]

# Guard ring of p+ tap on VSS
guard_ring 30 30

# VSS rails on local interconnect
hline li 3.55 0 30 0.3

# Row one: follower, select switch, reset switch and the amplifier's p-devices
set y_sf 2.0
set x_sf 3.2
mos MSF $x_sf $y_sf
set y_sel 2.1
set x_sel 6.6
mos MSEL $x_sel $y_sel
set y_p 1.8
set x_rs 8.4
mos MRS $x_rs $y_p
set x_a3 11.3
mos MA3 $x_a3 $y_p
set x_a2 17.7
mos MA2 $x_a2 $y_p
rect nwell 4.9 1.05 23.6 3.05
set well_taps {5.45 2.55 22.85 1.6}
foreach {x y} $well_taps {
    rect nsd [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square nsc $x $y 0.17
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    contact_li $x $y
}

# Row two: the amplifier's n-devices
set y_n 6.0
set x_a1 8.0
mos MA1 $x_a1 $y_n
set x_a5 17.2
mos MA5 $x_a5 $y_n
set x_a4 23.7
mos MA4 $x_a4 $y_n

# Mirror stacks, one device a row, joined end to end
set x_m 18.6
set rows {MN1 MN1 MN1 MN1 MN2 MN2 MN2 MN2}
set mirror_y {}
for {set row 0} {$row < 8} {incr row} {
    set y [expr {9.2 + 2.0 * $row}]
    lappend mirror_y $y
    mos [lindex $rows $row][string index ABCDDCBA $row] $x_m $y
}
set left_sd [sd MN1A left $x_m]
set right_sd [sd MN1A right $x_m]
foreach {row side} {0 right 1 left 2 right 3 left 4 right 5 left 6 right} {
    set y1 [lindex [diffy MN1A [lindex $mirror_y $row]] 0]
    set y2 [lindex [diffy MN1A [lindex $mirror_y [expr {$row + 1}]]] 1]
    if {$side eq "right"} {
        rect m1 [expr {$right_sd - 0.015}] $y1 [expr {$right_sd + 0.355}] $y2
    } else {
        rect m1 [expr {$left_sd - 0.42}] $y1 $left_sd $y2
    }
}
set din_x $x_m
vline m1 $din_x [gatey MN1A [lindex $mirror_y 0]] [gatey MN1A [lindex $mirror_y 7]] 0.3
contact_li [expr {$left_sd - 0.2}] 16.0
hline li 16.0 0 [expr {$left_sd - 0.06}] 0.25

# Mirror cascodes beside the first and last rows
set x_c 5.5
mos MN3 $x_c [lindex $mirror_y 0]
mos MN4 $x_c [lindex $mirror_y 7]
foreach device {MN3 MN4} row {0 7} {
    set y [sdmid MN1A [lindex $mirror_y $row]]
    hline li $y [sd $device right $x_c] $left_sd 0.17
}
vline m1 6.05 [gatey MN3 [lindex $mirror_y 0]] [gatey MN4 [lindex $mirror_y 7]] 0.3

# Injection transistor in its own n-well, tied to IN
set x_i 2.2
set y_i 13.0
mos MI $x_i $y_i
rect nwell 1.1 10.6 3.2 14.4
rect nsd 1.35 10.9 1.85 11.35
square nsc 1.6 11.125 0.17
rect li 1.435 11.04 1.765 11.21
contact_li 1.6 11.125

# Integrator and compensation capacitors
box 0 0 0 0
place CINT cap_mim_m3_1 17.23 18.8 \
    [list w [dim CINT w] l [dim CINT l] ccov +11]
place CC cap_mim_m3_2 18.0 20.2 \
    [list w [dim CC w] l [dim CC l]]

# VSS sheet on metal4 over the plates and the row lines
rect m4 0.2 0 28.75 7.3
rect m4 3.2 7.3 28.75 30.0
stack34 2.5 25.0
rect m4 2.0 24.6 3.3 25.4
m1tom3 2.5 25.0
contact_li 2.5 25.0
hline li 25.0 0 2.6 0.25

# IN: pad, via stack, MI source, well tap and MA1 gate
rect m5 0.8 0.8 9.6 9.6
set in_x 1.6
set in_y 8.3
stack45 $in_x $in_y
stack34 $in_x $in_y
m1tom3 $in_x $in_y
vline m1 $in_x [expr {[gatey MA1 $y_n] - 0.115}] 12.3 0.3
hline m1 [gatey MA1 $y_n] [expr {$in_x - 0.15}] [expr {$x_a1 - 3.9}] 0.23

# AOUT: CC's top plate, MI gate, MA3 and MA4 drains
set aout_x 2.2
set aout_y 19.5
rect m5 1.4 18.7 9.5 20.3
stack45 $aout_x $aout_y
stack34 $aout_x $aout_y
m1tom3 $aout_x $aout_y
vline m1 $aout_x 6.75 $aout_y 0.3
hline m1 6.9 2.05 [expr {[sd MA3 left $x_a3] + 0.16}] 0.3
stack12 [sd MA3 left $x_a3] 6.9
hline m2 6.9 [expr {[sd MA3 left $x_a3] - 0.15}] [expr {[sd MA4 right $x_a4] + 0.15}] 0.3
vline m2 [sd MA3 left $x_a3] [sdmid MA3 $y_p] 6.9 0.3
stack12 [sd MA3 left $x_a3] [sdmid MA3 $y_p]
vline m2 [sd MA4 right $x_a4] [sdmid MA4 $y_n] 6.9 0.3
stack12 [sd MA4 right $x_a4] [sdmid MA4 $y_n]

# DIN: MI drain, MN3 drain and the mirror gates
set din_y 12.8
stack12 [sd MI right $x_i] $din_y
hline m2 $din_y [sd MI right $x_i] $din_x 0.3
stack12 $din_x $din_y
stack12 [sd MN3 left $x_c] [sdmid MN3 [lindex $mirror_y 0]]
vline m2 [sd MN3 left $x_c] [sdmid MN3 [lindex $mirror_y 0]] $din_y 0.3

# VCASN down to its row line
stack12 5.0 [gatey MN3 [lindex $mirror_y 0]]
vline m2 5.0 [dict get $track VCASN] [gatey MN3 [lindex $mirror_y 0]] 0.3
stack23 5.0 [dict get $track VCASN]

# INT: metal3 tabs on CINT's bottom plate, MN4 drain, MRS drain, MSF gate
proc int_contacts {} {
    global x_c mirror_y
    rect m3 3.9 22.7 6.2 23.4
    set y [sdmid MN4 [lindex $mirror_y 7]]
    stack12 [sd MN4 left $x_c] $y
    stack23 [sd MN4 left $x_c] $y
    rect m3 7.1 7.09 7.7 8.3
    stack23 7.4 7.3
}
int_contacts
set int_x 7.4
vline m2 $int_x [sdmid MRS $y_p] 7.3 0.3
stack12 $int_x [sdmid MRS $y_p]
hline m1 [sdmid MRS $y_p] $int_x [expr {[sd MRS left $x_rs] + 0.115}] 0.3
stack12 $int_x 3.29
hline m1 3.29 3.05 [expr {$int_x + 0.15}] 0.28
vline m1 3.2 [gatey MSF $y_sf] 3.43 0.3

# COL: follower source to the column line
set col_x 0.95
vline m2 $col_x 0 30 0.3
hline m1 1.85 0.8 [expr {[sd MSF left $x_sf] + 0.115}] 0.3
stack12 $col_x 1.85

# SFD: follower drain to the select switch
hline li 1.85 [sd MSF right $x_sf] [sd MSEL left $x_sel] 0.2

# Row-line taps
m1tom3 $x_sel [dict get $track SELB]
m1tom3 $x_rs [dict get $track RSTB]
m1tom3 [sd MRS right $x_rs] [dict get $track VRST]
foreach {x y} [list [sd MSEL right $x_sel] 1.6 [sd MA2 left $x_a2] 1.6 {*}$well_taps] {
    vline m1 $x [dict get $track VDD] $y 0.23
    m1tom3 $x [dict get $track VDD]
}
vline m1 $x_a3 [gatey MA3 $y_p] [dict get $track VCP] 0.32
m1tom3 $x_a3 [dict get $track VCP]
vline m1 $x_a2 [gatey MA2 $y_p] [dict get $track VBP] 0.32
m1tom3 $x_a2 [dict get $track VBP]
vline m1 $x_a5 [dict get $track VBN] [gatey MA5 $y_n] 0.32
m1tom3 $x_a5 [dict get $track VBN]
vline m1 $x_a4 [dict get $track VCN] [gatey MA4 $y_n] 0.32
m1tom3 $x_a4 [dict get $track VCN]
vline m1 [sd MA1 left $x_a1] [dict get $track VZ] [sdmid MA1 $y_n] 0.23
m1tom3 [sd MA1 left $x_a1] [dict get $track VZ]

# FOLD: MA1, MA2 and MA3 meet on metal2
set fold_y 1.44
hline m2 $fold_y [expr {[sd MA1 right $x_a1] - 0.15}] [expr {[sd MA2 right $x_a2] + 0.15}] 0.28
stack12 [sd MA3 right $x_a3] [sdmid MA3 $y_p]
stack12 [sd MA2 right $x_a2] [sdmid MA2 $y_p]
vline m2 [sd MA1 right $x_a1] $fold_y [sdmid MA1 $y_n] 0.3
stack12 [sd MA1 right $x_a1] [sdmid MA1 $y_n]

# NCAS and MA5's source
hline li [sdmid MA5 $y_n] [sd MA5 right $x_a5] [sd MA4 left $x_a4] 0.17
vline li [sd MA5 left $x_a5] 3.55 [sdmid MA5 $y_n] 0.17

# Ports, in the schematic's order
pin IN m5 4.0 4.0 5.0 5.0 1
pin INT m3 4.0 22.8 4.3 23.3 2
pin COL m2 0.8 14.0 1.1 15.0 3
set index 4
foreach net {SELB RSTB VZ VBP VCP VCN VBN VCASN VRST VDD} {
    set y [dict get $track $net]
    pin $net m3 27.0 [expr {$y - 0.15}] 28.0 [expr {$y + 0.15}] $index
    incr index
}
pin VSS m4 10.0 2.0 11.0 3.0 14

draw_finish
