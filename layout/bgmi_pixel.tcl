# BGMI pixel layout

source [file join [file dirname [info script]] bgmi_draw.tcl]
draw_start bgmi_pixel devices

# Find the gate contact of a device drawn with it below
proc gatey_below {name y} {
    return [expr {2.0 * $y - [gatey $name $y]}]
}

proc sdmid_below {name y} {
    return [expr {2.0 * $y - [sdmid $name $y]}]
}

# Tie a spot of li to the metal2 shield above it
proc shield_tap {x y} {
    contact_li $x $y
    strap12 $x $y
}

# Row lines on metal3, out from under the MIM plates
set track [row_lines 30]

# Guard ring of p+ tap on VSS
guard_ring 30 30

# P rows in the VDD well: pull-up and reset switch, MA3 and the MA2 stack
set y_p1 1.95
set y_p2 3.55
set x_pu 1.66
set x_rs 4.8
set x_a3 6.24
set x_a2 18.45
mos MSPU $x_pu $y_p1
mos MRS $x_rs $y_p1
mos MA2B $x_a2 $y_p1
mos MA3 $x_a3 $y_p2
mos MA2A $x_a2 $y_p2
rect nwell 1.0 0.96 28.95 2.8
rect nwell 4.77 2.8 28.95 4.1
rect nwell 21.5 4.1 28.95 5.2

# Tap the well between the reset switch and the MA2 stack, and above the
# MA2 stack's far end
set well_taps {7.4 1.77 27.5 4.7}
foreach {x y} $well_taps {
    rect nsd [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    square nsc $x $y 0.17
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    contact_li $x $y
}

# Screen MA3's drain from the reset switch's gate with a VDD strip, and tap
# RSTB at the gate's far end
set x_rstb 6.0
set x_screen 4.5
set y_screen 2.805
rect li 4.415 2.72 5.8 2.89
rect m1 4.34 2.74 5.8 2.9
contact_li $x_screen $y_screen

# N rows: row-select switch and follower, MA1, MA4 and the MA5 stack.
# MSEL and MSF sit 0.3 um apart so that their thick oxide and native
# implant merge, with their gate contacts below. Their thick oxide keeps
# 0.7 um, and their diffusion 0.825 um, from the 1.8 V wells of MSPU and
# MA3, which sets both heights.
set x_sel 2.55
set y_sel 5.5
set x_sf 4.925
set y_sf 5.31
set x_a1 14.6
set y_a1 5.35
set x_a4 6.39
set x_a5 18.6
set y_n1 7.1
set y_n2 8.3
mos MSEL $x_sel $y_sel {topc 0 botc 1 viasrc 0 viadrn 0 viagate 0}
mos MSF $x_sf $y_sf {topc 0 botc 1 viasrc 0 viadrn 0}
mos MA1 $x_a1 $y_a1
mos MA4 $x_a4 $y_n1
mos MA5A $x_a5 $y_n1
mos MA5B $x_a5 $y_n2

# Injection transistor in its own n-well, tied to IN by a tap on its left;
# a tap below it would put its well too close to MSEL's thick oxide.
# DIN, X1 and X2 get short contacts and stay on li: Magic's extraction does
# not screen contacts with the metal2 shield and would couple them to CINT.
set x_i 3.0
set y_m 10.35
mos MI $x_i $y_m {diffcov 20 viasrc 0}
set x_isrc [sd MI left $x_i]
set x_itap 1.69
set y_itap [sdmid MI $y_m]
rect nwell 1.26 9.74 2.1 10.6
rect nsd [expr {$x_itap - 0.25}] [expr {$y_itap - 0.25}] [expr {$x_itap + 0.25}] [expr {$y_itap + 0.25}]
square nsc $x_itap $y_itap 0.17
rect li [expr {$x_itap - 0.165}] [expr {$y_itap - 0.085}] [expr {$x_itap + 0.165}] [expr {$y_itap + 0.085}]
contact_li $x_itap $y_itap
hline li $y_itap $x_itap $x_isrc 0.17
hline m1 $y_itap $x_itap $x_isrc 0.23

# MN3 beside MI, its gate contact below so that DIN can leave above
set x_c 6.6
mos MN3 $x_c $y_m {topc 0 botc 1 diffcov 20 viasrc 0 viadrn 0}

# Mirror stacks, one device a row, joined end to end on li, each gate with
# a single hand-drawn contact onto the DIN line
set x_m 18.6
set x_tab 10.0
set rows {MN1 MN1 MN1 MN1 MN2 MN2 MN2 MN2}
set mirror_y {}
for {set row 0} {$row < 8} {incr row} {
    set y [expr {12.9 + 2.0 * $row}]
    lappend mirror_y $y
    mos [lindex $rows $row][string index ABCDDCBA $row] $x_m $y \
        {topc 0 botc 0 diffcov 20 viasrc 0 viadrn 0 viagate 0}
    set y_pc [expr {$y + [dim MN1A w] / 2.0 + 0.28}]
    rect poly [expr {$x_tab - 0.165}] [expr {$y + 0.5}] [expr {$x_tab + 0.165}] [expr {$y_pc + 0.165}]
    square pc $x_tab $y_pc 0.17
    rect li [expr {$x_tab - 0.165}] [expr {$y_pc - 0.085}] [expr {$x_tab + 0.165}] [expr {$y_pc + 0.165}]
}
set left_sd [sd MN1A left $x_m]
set right_sd [sd MN1A right $x_m]
foreach {row side} {0 right 1 left 2 right 3 left 4 right 5 left 6 right} {
    set y1 [expr {[lindex $mirror_y $row] - 0.17}]
    set y2 [expr {[lindex $mirror_y [expr {$row + 1}]] + 0.17}]
    if {$side eq "right"} {
        rect li [expr {$right_sd - 0.085}] $y1 [expr {$right_sd + 0.255}] $y2
    } else {
        rect li [expr {$left_sd - 0.42}] $y1 [expr {$left_sd + 0.085}] $y2
    }
}
set y_top [lindex $mirror_y 7]
set y_pc0 [expr {[lindex $mirror_y 0] + [dim MN1A w] / 2.0 + 0.28}]
set y_pc7 [expr {$y_top + [dim MN1A w] / 2.0 + 0.28}]
vline li $x_tab $y_pc0 $y_pc7 0.17

# MN4 beside the top row
set x_c4 5.35
mos MN4 $x_c4 $y_top {diffcov 20 viasrc 0}

# Shield on metal2 under CINT's bottom plate, tied to VSS, clear of the IN
# stack and with holes for the AOUT and INT stacks and the VCASN drop
set x_out 2.6
set y_out 12.5
set y_int4 [sdmid MN4 $y_top]
set x_int4 [sd MN4 left $x_c4]
set x_vcasn 7.2
rect m2 1.38 8.15 29.9 29.8
rect m2 7.7 7.95 29.9 8.15
box 1.38um 8.15um 2.7um 8.3um
erase m2
foreach {x y} [list $x_out $y_out $x_int4 $y_int4] {
    box [expr {$x - 0.47}]um [expr {$y - 0.47}]um [expr {$x + 0.47}]um [expr {$y + 0.47}]um
    erase m2
}
box [expr {$x_vcasn - 0.44}]um 8.15um [expr {$x_vcasn + 0.44}]um 9.67um
erase m2

# Open the shield left of the plate above the AOUT strap, where no node lies
# below, keeping it under the INT stubs and MN4
box 1.38um 14.0um 4.5um 21.9um
erase m2
box 1.38um 21.9um 2.9um 29.8um
erase m2

# VSS sheet on metal4 over the bump pad, the VSS pin, the AOUT strap, CINT's
# footprint and CC's metal5 VSS strip, with holes for the IN and AOUT
# stacks. The row lines right of the pad stay open, which keeps the layer
# under the tile's density ceiling.
set x_in 2.2
set y_in 7.8
rect m4 0.2 0.4 10.2 10.4
rect m4 10.2 1.8 11.2 3.2
rect m4 0.2 10.4 5.2 13.9
rect m4 5.2 8.1 28.7 28.5
rect m4 27.1 28.5 28.7 29.0
foreach {x y} [list $x_in $y_in $x_out $y_out] {
    box [expr {$x - 0.99}]um [expr {$y - 0.99}]um [expr {$x + 0.99}]um [expr {$y + 0.99}]um
    erase m4
}

# Integrator and compensation capacitors. CINT's top-plate vias sit in a
# strip beside CC, since CC's vias may not cross them, and CC's top plate is
# narrowed so that its metal5 keeps 1.6 um from the bump pads.
box 0 0 0 0
set x_cint 17.23
place CINT cap_mim_m3_1 $x_cint 18.3 \
    [list w [dim CINT w] l [dim CINT l] ccov +4]
place CC cap_mim_m3_2 17.345 19.0 \
    [list w [dim CC w] l [dim CC l] ccov -74]

# Drop CINT's bottom-plate contact strip on the right. INT reaches the plate
# on metal3 from the left, and the strip would hold the tile's metal3 over
# its density ceiling. The generator ends the plate's metal3 10.97 um right
# of its origin, and the cut starts 0.5 um beyond that.
set strip_left [expr {$x_cint + 10.97 + 0.5}]
select cell CINT
flatten -doinplace CINT
select clear
box ${strip_left}um 7.9um 29.8um 28.7um
erase m3
erase via3
box 28.8um 7.9um 29.8um 28.7um
erase m4

# VSS: metal4 sheet and shield down to the ring
set x_vss 2.2
set y_vss 24.5
rect m4 [expr {$x_vss - 0.3}] [expr {$y_vss - 0.4}] 5.2 [expr {$y_vss + 0.4}]
stack34 $x_vss $y_vss
m1tom3 $x_vss $y_vss
contact_li $x_vss $y_vss
hline li $y_vss 0 [expr {$x_vss + 0.1}] 0.25
foreach y {12.0 18.0 24.0} {
    shield_tap 29.435 $y
}
foreach x {10.0 16.0 22.0 28.0} {
    shield_tap $x 29.435
}

# IN: pad, via stack, MA1 gate, MI source and well tap
rect m5 0.8 0.8 9.6 9.6
stack45 $x_in $y_in
stack34 $x_in $y_in
m1tom3 $x_in $y_in
set y_ingate [expr {[gatey MA1 $y_a1] + 0.03}]
vline m1 $x_in [expr {$y_ingate - 0.115}] $y_in 0.23
hline m1 $y_ingate [expr {$x_in - 0.115}] [expr {[sd MA1 left $x_a1] + 0.3}] 0.23
rect m1 [expr {$x_in - 0.16}] [expr {$y_in - 0.16}] [expr {$x_isrc + 0.115}] [expr {[sdmid MI $y_m] + 0.3}]

# AOUT: MA3 and MA4 drains, MI gate, CC top plate
set x_aout3 [sd MA3 left $x_a3]
set x_aout4 [sd MA4 left $x_a4]
set y_aoutjog 7.7
set x_aoutjog 4.9
set x_aoutup 4.05
stack12 $x_aout3 [sdmid MA3 $y_p2]
stack12 $x_aout4 [sdmid MA4 $y_n1]
rect m2 [expr {$x_aout3 - 0.15}] [sdmid MA3 $y_p2] [expr {$x_aout4 + 0.15}] [expr {$y_aoutjog + 0.15}]
hline m2 $y_aoutjog $x_aoutjog $x_aout4 0.3
stack12 $x_aoutjog $y_aoutjog
hline m1 $y_aoutjog [expr {$x_aoutup - 0.115}] $x_aoutjog 0.23
set y_migate [gatey MI $y_m]
vline m1 $x_aoutup $y_aoutjog [expr {$y_migate + 0.115}] 0.23
hline m1 $y_migate [expr {$x_i + 0.4}] [expr {$x_aoutup + 0.115}] 0.23
vline m1 $x_out $y_migate $y_out 0.23
m1tom3 $x_out $y_out
stack34 $x_out $y_out
stack45 $x_out $y_out
rect m5 1.8 [expr {$y_out - 0.8}] 11.8 [expr {$y_out + 0.8}]

# DIN: MI drain to MN3 drain, then up to the bottom row's gate contact
set x_din3 [sd MN3 left $x_c]
rect li [expr {[sd MI right $x_i] - 0.085}] [expr {$y_m - 0.095}] [expr {$x_din3 + 0.085}] [expr {$y_m + 0.075}]
vline li $x_din3 [expr {$y_m - 0.1}] [expr {$y_pc0 + 0.085}] 0.17
hline li $y_pc0 [expr {$x_din3 - 0.085}] $x_tab 0.17

# X1 and X2: cascode sources to the stack ends
rect li [expr {$left_sd - 0.085}] [expr {$y_m - 0.1}] [expr {[sd MN3 right $x_c] + 0.085}] [expr {[lindex $mirror_y 0] + 0.17}]
hline li [expr {$y_top - 0.03}] [sd MN4 right $x_c4] $left_sd 0.2

# VCASN: row line up to MN3's gate on metal2, then over both cascodes on
# metal1; an li strip over MN4's channel screens its drain from its source
set y_gate3 [gatey_below MN3 $y_m]
stack23 $x_vcasn [dict get $track VCASN]
vline m2 $x_vcasn [dict get $track VCASN] $y_gate3 0.3
stack12 $x_vcasn $y_gate3
set x_cascode 6.3
vline m1 $x_cascode $y_gate3 [gatey MN4 $y_top] 0.23
vline li $x_cascode [lindex [diffy MN4 $y_top] 0] [gatey MN4 $y_top] 0.17

# VSS at the stacks' common end and MA5B's source
shield_tap [expr {$left_sd - 0.21}] [expr {([lindex $mirror_y 3] + [lindex $mirror_y 4]) / 2.0}]
strap12 [sd MA5B left $x_a5] [sdmid MA5B $y_n2]

# INT: via stacks onto CINT's bottom plate from MN4's drain and from the
# drop to the reset switch and the follower
set x_drop 3.6
set y_drop 7.3
proc int_contacts {} {
    global x_int4 y_int4 x_drop y_drop
    rect m3 3.9 22.7 5.0 23.4
    rect m3 [expr {$x_int4 - 0.165}] [expr {$y_int4 - 0.2}] 5.0 [expr {$y_int4 + 0.2}]
    stack12 $x_int4 $y_int4
    stack23 $x_int4 $y_int4
    rect m3 [expr {$x_drop - 0.15}] 7.1 5.4 8.3
    stack23 $x_drop $y_drop
}
int_contacts
set y_intgate [gatey_below MSF $y_sf]
set x_intrs [sd MRS left $x_rs]
set y_intrs [expr {[sdmid MRS $y_p1] + 0.1}]
vline m2 $x_drop $y_intgate $y_drop 0.3
hline m2 $y_intgate [expr {$x_intrs - 0.15}] [expr {$x_drop + 0.16}] 0.32
stack12 $x_drop $y_intgate
hline m1 $y_intgate $x_drop $x_sf 0.23
vline m2 $x_intrs $y_intrs $y_intgate 0.3
stack12 $x_intrs $y_intrs

# COL: select switch's middle contact to the column line
set col_x 0.95
set y_col 4.8
vline m2 $col_x 0 30 0.3
contact_li $x_sel $y_col
hline m1 $y_col $col_x $x_sel 0.23
stack12 $col_x $y_col

# SFS: the select switch's outer contacts joined over its top, to the
# follower's source beside it and down to the pull-up's drain on metal2
set x_sfs [sd MSEL left $x_sel]
set x_sfs_right [sd MSEL right $x_sel]
set y_sfs 4.3
set y_sfs_top [expr {$y_sel + [finger MSEL] / 2.0 + 0.43}]
hline li $y_sfs_top [expr {$x_sfs - 0.085}] [expr {$x_sfs_right + 0.085}] 0.17
foreach x [list $x_sfs $x_sfs_right] {
    vline li $x [expr {$y_sel + [finger MSEL] / 2.0}] $y_sfs_top 0.17
}
hline li [sdmid_below MSF $y_sf] $x_sfs_right [sd MSF left $x_sf] 0.17
contact_li $x_sfs $y_sfs

# Run SFS's metal2 right of the contacts, clear of the COL line
set x_sfs_m2 1.42
stack12 $x_sfs_m2 $y_sfs
vline m2 $x_sfs_m2 [sdmid MSPU $y_p1] $y_sfs 0.3
stack12 $x_sfs_m2 [sdmid MSPU $y_p1]

# VDD: screen strip and follower drain down to the VDD line on metal2
set y_sfd [sdmid_below MSF $y_sf]
stack23 $x_screen [dict get $track VDD]
vline m2 $x_screen [dict get $track VDD] $y_sfd 0.3
stack12 $x_screen $y_screen
stack12 $x_screen $y_sfd
square mcon [sd MSF right $x_sf] $y_sfd 0.17
hline m1 $y_sfd $x_screen [expr {[sd MSF right $x_sf] + 0.145}] 0.23

# FOLD: MA3 source, MA2A drain and MA1 drain
set y_fold 3.35
hline li $y_fold [sd MA3 right $x_a3] [sd MA2A left $x_a2] 0.2
stack12 [sd MA2A left $x_a2] [sdmid MA2A $y_p2]
stack12 [sd MA1 left $x_a1] 4.8
vline m2 [expr {([sd MA2A left $x_a2] + [sd MA1 left $x_a1]) / 2.0}] \
    [sdmid MA2A $y_p2] 4.8 0.47

# P2, NCAS and N5: the stacks' inner nodes
rect m1 [expr {[sd MA2A right $x_a2] - 0.015}] [lindex [diffy MA2B $y_p1] 0] \
    [expr {[sd MA2A right $x_a2] + 0.355}] [lindex [diffy MA2A $y_p2] 1]
hline li 6.9 [sd MA4 right $x_a4] [sd MA5A left $x_a5] 0.2
rect m1 [expr {$right_sd - 0.015}] [lindex [diffy MA5A $y_n1] 0] \
    [expr {$right_sd + 0.355}] [lindex [diffy MA5B $y_n2] 1]

# Row-line taps: SEL to MSPU's gate below the track and MSEL's two gate
# contacts above it
set x_selgate 2.3
set y_selgate [gatey_below MSEL $y_sel]
m1tom3 $x_selgate [dict get $track SEL]
hline m1 [gatey MSPU $y_p1] $x_pu $x_selgate 0.23
vline m1 $x_selgate [gatey MSPU $y_p1] $y_selgate 0.23
hline li $y_selgate [expr {[sd MSEL left $x_sel] + 0.145}] [expr {[sd MSEL right $x_sel] - 0.145}] 0.17
square mcon $x_selgate $y_selgate 0.17
square m1 $x_selgate $y_selgate 0.32
m1tom3 $x_rstb [dict get $track RSTB]
m1tom3 [sd MRS right $x_rs] [dict get $track VRST]
foreach {device x} [list MSPU [sd MSPU right $x_pu] MA2B [sd MA2B left $x_a2]] {
    vline m1 $x [dict get $track VDD] [sdmid $device $y_p1] 0.23
    m1tom3 $x [dict get $track VDD]
}
foreach {x y} $well_taps {
    stack12 $x $y
    vline m2 $x [dict get $track VDD] $y 0.3
    stack23 $x [dict get $track VDD]
}
vline m1 $x_a3 [dict get $track VCP] [gatey MA3 $y_p2] 0.23
m1tom3 $x_a3 [dict get $track VCP]
set x_vbp 24.0
vline m1 $x_vbp [gatey MA2B $y_p1] [dict get $track VBP] 0.23
m1tom3 $x_vbp [dict get $track VBP]
set x_vbn 25.0
vline m1 $x_vbn [dict get $track VBN] [gatey MA5B $y_n2] 0.23
m1tom3 $x_vbn [dict get $track VBN]
set x_vcn 6.0
stack12 $x_vcn [gatey MA4 $y_n1]
vline m2 $x_vcn [dict get $track VCN] [gatey MA4 $y_n1] 0.3
stack23 $x_vcn [dict get $track VCN]
m1tom3 [sd MA1 right $x_a1] [dict get $track VZ]

# Ports, in the schematic's order
pin IN m5 4.0 4.0 5.0 5.0 1
pin INT m3 4.0 22.8 4.3 23.3 2
pin COL m2 0.8 14.0 1.1 15.0 3
set index 4
foreach net {SEL RSTB VZ VBP VCP VCN VBN VCASN VRST VDD} {
    set y [dict get $track $net]
    pin $net m3 27.0 [expr {$y - 0.15}] 28.0 [expr {$y + 0.15}] $index
    incr index
}
pin VSS m4 10.0 2.0 11.0 3.0 14

draw_finish
