# BGMI row half layout

source [file join [file dirname [info script]] bgmi_draw.tcl]
draw_start bgmi_rowhalf rowhalf

# Tie a drain to its own gate on metal1, beside the contact
proc diode {name side x y} {
    set xc [sd $name $side $x]
    set top [expr {[gatey $name $y] + 0.115}]
    if {$side eq "left"} {
        rect m1 [expr {$xc - 0.115}] [sdmid $name $y] [expr {$xc + 0.3}] $top
    } else {
        rect m1 [expr {$xc - 0.3}] [sdmid $name $y] [expr {$xc + 0.115}] $top
    }
}

# Run metal1 from a contact out past the gate's end, clear of the gate strip
proc bar {name side x y1 y2} {
    set xc [sd $name $side $x]
    if {$side eq "left"} {
        rect m1 [expr {$xc - 0.355}] $y1 [expr {$xc + 0.015}] $y2
    } else {
        rect m1 [expr {$xc - 0.015}] $y1 [expr {$xc + 0.355}] $y2
    }
}

# Join the two gate strips of a two-finger device over the middle contact
proc bridge {name x y} {
    hline m1 [gatey $name $y] [expr {$x - 0.25}] [expr {$x + 0.25}] 0.23
}

# Join the outer contacts of a two-finger device below its diffusion
proc outer {name x y joint} {
    foreach side {left right} {
        vline m1 [sd $name $side $x] [expr {$joint - 0.115}] [sdmid $name $y] 0.23
    }
    hline m1 $joint [expr {[sd $name left $x] - 0.115}] [expr {[sd $name right $x] + 0.115}] 0.23
}

# Drop a terminal onto its row line: via to metal2, metal2 to the line
proc drop {x y net} {
    global track
    set line [dict get $track $net]
    stack12 $x $y
    vline m2 $x [expr {min($y, $line)}] [expr {max($y, $line)}] 0.3
    stack23 $x $line
}

set width 40.0
set height 30.0

# Draw the row lines on metal3
set track [row_lines $width]

# Draw the global straps on metal2, VDD and VRST tied to their lines
set strap {VSS 0.95 VCOM 1.6 VRST 2.25 VDD 2.9}
dict for {net x} $strap {
    vline m2 $x 0 $height 0.3
}
strap23 [dict get $strap VDD] [dict get $track VDD]
strap23 [dict get $strap VRST] [dict get $track VRST]

# Ring the devices with p+ tap on VSS
guard_ring $width $height
set ring_mid 0.565
set top_mid [expr {$height - $ring_mid}]
set right_mid [expr {$width - $ring_mid}]

# Run the VSS rail on li and tie the VSS strap to the ring
hline li 3.55 0 $width 0.3
foreach y [list $ring_mid $top_mid] {
    contact_li [dict get $strap VSS] $y
    strap12 [dict get $strap VSS] $y
}

# Place row A under the rail: the reference, MFCP, MDCN and the sink
set y_a 2.1
set x_r0 4.0
set x_r1 9.4
set x_fcp 14.8
set x_dcn 22.2
set x_sink 30.8
mos MR0 $x_r0 $y_a
mos MR1 $x_r1 $y_a
mos MFCP $x_fcp $y_a
mos MDCN $x_dcn $y_a
mos MSINK $x_sink $y_a
foreach {name x} [list MR0 $x_r0 MR1 $x_r1 MFCP $x_fcp MDCN $x_dcn MSINK $x_sink] {
    vline li [sd $name left $x] $ring_mid [sdmid $name $y_a] 0.17
}

# Place row B over the rail: the lower half of the VCASN stack and VBN's diode
set y_b 4.6
set x_dcab 11.8
set x_dbn 27.4
mos MDCAB $x_dcab $y_b
mos MDBN $x_dbn $y_b
foreach {name x} [list MDCAB $x_dcab MDBN $x_dbn] {
    vline li [sd $name left $x] 3.55 [sdmid $name $y_b] 0.17
}

# Place row C: the upper half of the VCASN stack
set y_c 7.0
set x_dcaa $x_dcab
mos MDCAA $x_dcaa $y_c

# Place row D: the replica and VBP's source, outer contacts joined below
set y_d 9.6
set x_rep 12.4
set x_fp 30.1
mos MREP $x_rep $y_d
mos MFP $x_fp $y_d
set joint 8.75
outer MREP $x_rep $y_d $joint
outer MFP $x_fp $y_d $joint
bridge MREP $x_rep $y_d
bridge MFP $x_fp $y_d
hline li [sdmid MFP $y_d] [sd MFP right $x_fp] $right_mid 0.17
puts "bgmi_rowhalf: n-devices placed"

# Place row P1 in the n-well: VBN's source and the replica's current source
set y_p1 12.6
set x_fn 12.0
set x_fx 25.38
mos MFN $x_fn $y_p1
mos MFX $x_fx $y_p1

# Place row P2 with the diffusion tops level: PREF's diode and the p-sources
set p2_top 25.68
set x_rp 6.0
set x_fcn 11.38
set x_fca 16.76
set x_dcp 22.14
set x_dbp 29.52
foreach {name x} [list MRP $x_rp MFCN $x_fcn MFCA $x_fca MDCP $x_dcp MDBP $x_dbp] {
    set y_of($name) [below $name $p2_top]
    mos $name $x $y_of($name)
}
puts "bgmi_rowhalf: p-devices placed"

# Cover both p-rows with n-well, tapped under the VDD rail
set vdd_y 16.0
rect nwell 3.0 11.4 35.0 26.7
foreach x {6.0 11.0 17.0 23.0 28.0 33.0} {
    rect nsd [expr {$x - 0.25}] [expr {$vdd_y - 0.25}] [expr {$x + 0.25}] [expr {$vdd_y + 0.25}]
    square nsc $x $vdd_y 0.17
    rect li [expr {$x - 0.165}] [expr {$vdd_y - 0.085}] [expr {$x + 0.165}] [expr {$vdd_y + 0.085}]
    contact_li $x $vdd_y
}

# Run VDD on metal1 from its strap to every p-source
set vdd_x [dict get $strap VDD]
strap12 $vdd_x $vdd_y
hline m1 $vdd_y [expr {$vdd_x - 0.16}] 34.0 0.3
bar MFN left $x_fn [sdmid MFN $y_p1] [sdmid MRP $y_of(MRP)]
bar MFX left $x_fx [sdmid MFX $y_p1] $vdd_y
foreach {name x} [list MFCN $x_fcn MFCA $x_fca MDCP $x_dcp MDBP $x_dbp] {
    bar $name left $x $vdd_y [sdmid $name $y_of($name)]
}

# Wire IBIAS from its pin to MR0's diode and the gates of row A
set ibias_x 3.7
set ibias_y 8.0
rect m3 0 [expr {$ibias_y - 0.2}] [expr {$ibias_x + 0.165}] [expr {$ibias_y + 0.2}]
stack23 $ibias_x $ibias_y
hline m1 [gatey MR0 $y_a] [expr {$x_r0 - 2.0}] [expr {$x_fcp + 2.0}] 0.23
vline m1 [sd MR0 right $x_r0] [sdmid MR0 $y_a] [gatey MR0 $y_a] 0.23
stack12 $ibias_x [gatey MR0 $y_a]
vline m2 $ibias_x [gatey MR0 $y_a] $ibias_y 0.3

# Wire PREF from MR1's drain to the gates of MFN, MRP, MFCN and MFCA
set pref_x [sd MR1 right $x_r1]
set pref_y [gatey MRP $y_of(MRP)]
stack12 $pref_x [sdmid MR1 $y_a]
vline m2 $pref_x [sdmid MR1 $y_a] $pref_y 0.3
stack12 $pref_x [gatey MFN $y_p1]
stack12 $pref_x $pref_y
hline m1 $pref_y [expr {$x_rp - 2.0}] [expr {$x_fca + 2.0}] 0.23
diode MRP right $x_rp $y_of(MRP)

# Drop VCP from MFCP's drain and MDCP's diode
drop [sd MFCP right $x_fcp] [sdmid MFCP $y_a] VCP
diode MDCP right $x_dcp $y_of(MDCP)
drop [sd MDCP right $x_dcp] [sdmid MDCP $y_of(MDCP)] VCP

# Drop VCN from MDCN's diode and MFCN's drain
diode MDCN right $x_dcn $y_a
drop [sd MDCN right $x_dcn] [sdmid MDCN $y_a] VCN
drop [sd MFCN right $x_fcn] [sdmid MFCN $y_of(MFCN)] VCN

# Drop VCASN from MFCA's drain, MDCAA's diode and both gates of the stack
set vcasn_x 4.5
diode MDCAA left $x_dcaa $y_c
stack12 $vcasn_x [gatey MDCAB $y_b]
stack12 $vcasn_x [gatey MDCAA $y_c]
vline m2 $vcasn_x [gatey MDCAB $y_b] [gatey MDCAA $y_c] 0.3
stack23 $vcasn_x [dict get $track VCASN]
drop [sd MFCA right $x_fca] [sdmid MFCA $y_of(MFCA)] VCASN

# Join the two halves of the stack at CAS
bar MDCAB right $x_dcab [sdmid MDCAB $y_b] [sdmid MDCAA $y_c]

# Drop VBN from MDBN's diode, MFN's drain and MFP's gates
diode MDBN right $x_dbn $y_b
drop [sd MDBN right $x_dbn] [sdmid MDBN $y_b] VBN
drop [sd MFN right $x_fn] [sdmid MFN $y_p1] VBN
drop 35.0 [gatey MFP $y_d] VBN

# Drop VBP from MFP's drain, MDBP's diode and MFX's gate
drop [sd MFP middle $x_fp] [sdmid MFP $y_d] VBP
diode MDBP right $x_dbp $y_of(MDBP)
drop [sd MDBP right $x_dbp] [sdmid MDBP $y_of(MDBP)] VBP
drop 25.0 [gatey MFX $y_p1] VBP

# Drop VZ from the replica's outer contacts and the sink's drain
drop 5.3 $joint VZ
drop [sd MSINK right $x_sink] [sdmid MSINK $y_a] VZ

# Wire FX from the replica's drain to MFX's drain and the sink's gate
set fx_y 11.0
set fx_x [sd MFX right $x_fx]
stack12 [sd MREP middle $x_rep] [sdmid MREP $y_d]
vline m2 [sd MREP middle $x_rep] [sdmid MREP $y_d] $fx_y 0.3
stack12 [sd MREP middle $x_rep] $fx_y
hline m1 $fx_y [sd MREP middle $x_rep] $fx_x 0.23
stack12 $fx_x $fx_y
stack12 $fx_x [sdmid MFX $y_p1]
stack12 $fx_x [gatey MSINK $y_a]
vline m2 $fx_x [gatey MSINK $y_a] [sdmid MFX $y_p1] 0.3

# Feed VCOM from its strap to the replica's gates
set vcom_x [dict get $strap VCOM]
strap12 $vcom_x [gatey MREP $y_d]
hline m1 [gatey MREP $y_d] $vcom_x [expr {[sd MREP left $x_rep] + 0.4}] 0.23

# Label the ports in the schematic's order
pin VCOM m2 1.45 14.0 1.75 15.0 1
pin IBIAS m3 0 7.8 0.5 8.2 2
set index 3
foreach net {VZ VBP VCP VCN VBN VCASN VDD} {
    set y [dict get $track $net]
    pin $net m3 36.0 [expr {$y - 0.15}] 37.0 [expr {$y + 0.15}] $index
    incr index
}
pin VSS m2 0.8 14.0 1.1 15.0 10

draw_finish
