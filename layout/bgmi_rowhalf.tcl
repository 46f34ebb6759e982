# BGMI row half layout

source [file join [file dirname [info script]] bgmi_draw.tcl]
draw_start bgmi_rowhalf rowhalf

# Place one finger as a device
proc finger_row {name device x y} {
    set params [list w [finger $device] l [dim $device l] nf 1 guard 0 topc 1 botc 0]
    place $name [dim $device kind] $x $y $params
}

# Locate a finger's end contact
proc tip {device side x} {
    set reach [expr {([dim $device l] + 0.29) / 2.0}]
    if {$side eq "left"} {
        return [expr {$x - $reach}]
    }
    return [expr {$x + $reach}]
}

# Tie a drain to its gate
proc diode {device side xc y} {
    set top [expr {[gatey $device $y] + 0.115}]
    if {$side eq "left"} {
        rect m1 [expr {$xc - 0.115}] [sdmid $device $y] [expr {$xc + 0.3}] $top
    } else {
        rect m1 [expr {$xc - 0.3}] [sdmid $device $y] [expr {$xc + 0.115}] $top
    }
}

# Run metal1 beside a contact
proc bar {side xc y1 y2} {
    if {$side eq "left"} {
        rect m1 [expr {$xc - 0.355}] $y1 [expr {$xc + 0.015}] $y2
    } else {
        rect m1 [expr {$xc - 0.015}] $y1 [expr {$xc + 0.355}] $y2
    }
}

# Tie a column of gates
proc tie {x device y1 y2} {
    vline m1 $x [expr {[gatey $device $y1] - 0.115}] [expr {[gatey $device $y2] + 0.115}] 0.23
}

# Join two gate strips
proc bridge {device x y} {
    hline m1 [gatey $device $y] [expr {$x - 0.25}] [expr {$x + 0.25}] 0.23
}

# Look up the height of a long row
proc ny {name} {
    global n_y
    return [dict get $n_y $name]
}

proc py {name} {
    global p_y
    return [dict get $p_y $name]
}

# Drop a terminal to its line
proc drop {x y net} {
    global track
    set line [dict get $track $net]
    stack12 $x $y
    vline m2 $x [expr {min($y, $line)}] [expr {max($y, $line)}] 0.3
    stack23 $x $line
}

set width 40.0
set height 30.0

# Draw the row lines
set track [row_lines $width]

# Draw the metal2 straps
set strap {VSS 0.95 VCOM 1.6 VRST 2.25 VDD 2.9}
dict for {net x} $strap {
    vline m2 $x 0 $height 0.3
}
strap23 [dict get $strap VDD] [dict get $track VDD]
strap23 [dict get $strap VRST] [dict get $track VRST]

# Ring the cell with tap
guard_ring $width $height
set ring_mid 0.565
set top_mid [expr {$height - $ring_mid}]
set right_mid [expr {$width - $ring_mid}]

# Tie VSS to the ring
foreach y [list $ring_mid $top_mid] {
    contact_li [dict get $strap VSS] $y
    strap12 [dict get $strap VSS] $y
}

# Stack the long n-rows at the right. Each finger of MFPA and MFPB is a row
# of its own, as two fingers of 20 um do not fit the width; LVS merges them.
set x_n 28.6
set n_rows {
    MDCAB MDCAB MDCAA MDCAA MDBNB MDBNB MDBNA MDBNA
    MFPB MFPB1 MFPB MFPB2 MFPA MFPA1 MFPA MFPA2
}
set n_y {}
set row 0
foreach {device name} $n_rows {
    set y [expr {1.7 + 1.58 * $row}]
    dict set n_y $name $y
    finger_row $name $device $x_n $y
    incr row
}
set n_left [tip MDCAA left $x_n]
set n_right [tip MDCAA right $x_n]

# Join CAS, DBN and FP
bar left $n_left [sdmid MDCAB [ny MDCAB]] [sdmid MDCAA [ny MDCAA]]
bar left $n_left [sdmid MDBNB [ny MDBNB]] [sdmid MDBNA [ny MDBNA]]
bar left $n_left [sdmid MFPB [ny MFPB1]] [sdmid MFPA [ny MFPA2]]

# Tie the sources to the ring
foreach name {MDCAB MDBNB MFPB1 MFPB2} {
    set y [sdmid MDCAA [ny $name]]
    rect li [expr {$n_right - 0.085}] [expr {$y - 0.17}] $right_mid [expr {$y + 0.17}]
}

# Tie gates, make the diodes
set x_tie 30.0
tie $x_tie MDCAA [ny MDCAB] [ny MDCAA]
tie $x_tie MDBNA [ny MDBNB] [ny MFPA2]
diode MDCAA right $n_right [ny MDCAA]
diode MDBNA right $n_right [ny MDBNA]
puts "bgmi_rowhalf: n-rows placed"

# Stack the long p-rows above, 50 nm left of the n-rows so that their well
# keeps 0.13 um from the ring's tap
set x_p 28.55
set p_y {MDBPA 14.1 MDBPB 15.7 MFXB 17.3 MFXA 19.2 MFN 20.8}
foreach name {MDBPA MDBPB MFXB MFXA} {
    finger_row $name $name $x_p [py $name]
}
set x_fn 27.0
mos MFN $x_fn [py MFN]
set p_left [tip MDBPA left $x_p]
set p_right [tip MDBPA right $x_p]

# Join DBP and FXS
bar left $p_left [sdmid MDBPA [py MDBPA]] [sdmid MDBPB [py MDBPB]]
bar left $p_left [sdmid MFXB [py MFXB]] [sdmid MFXA [py MFXA]]

# Tie the VBP gates
tie $x_tie MDBPA [py MDBPA] [py MFXA]
diode MDBPA right $p_right [py MDBPA]

# Join MFPA's drains to VBP
bar right $n_right [sdmid MFPA [ny MFPA1]] [sdmid MDBPA [py MDBPA]]

# Take VBN to MFPA's gates
set vbn_x [sd MFN right $x_fn]
stack12 $vbn_x [sdmid MFN [py MFN]]
vline m2 $vbn_x [gatey MFPA [ny MFPA2]] [sdmid MFN [py MFN]] 0.3
stack12 $vbn_x [gatey MFPA [ny MFPA2]]
puts "bgmi_rowhalf: p-rows placed"

# Level the left p-devices with MFN
set p_top [expr {[gatey MFN [py MFN]] - 0.32}]
set x_fca 5.045
set x_rp 10.2
set x_fcn 15.2
foreach {name x} [list MFCA $x_fca MRP $x_rp MFCN $x_fcn] {
    set y_of($name) [below $name $p_top]
    mos $name $x $y_of($name)
}
set y_dcp 16.3
set x_dcp $x_rp
mos MDCP $x_dcp $y_dcp

# Cover the p-devices with well
rect nwell 2.45 12.5 7.8 21.35
rect nwell 7.8 13.4 39.02 21.35

# Tap the well
set tap_y 18.3
set tap_x1 7.75
set tap_x2 38.8
rect nsd $tap_x1 [expr {$tap_y - 0.21}] $tap_x2 [expr {$tap_y + 0.21}]
rect li $tap_x1 [expr {$tap_y - 0.085}] $tap_x2 [expr {$tap_y + 0.085}]
for {set x [expr {$tap_x1 + 0.3}]} {$x < $tap_x2 - 0.2} {set x [expr {$x + 1.5}]} {
    square nsc $x $tap_y 0.17
}

# Feed VDD to the sources
set vdd_x [dict get $strap VDD]
set rail_x 7.75
strap12 $vdd_x 15.0
hline m2 $tap_y $vdd_x [expr {$rail_x + 0.15}] 0.3
stack12 $rail_x $tap_y
hline m1 $tap_y $rail_x 17.7 0.3
foreach x {9.5 11.0 14.0 16.0} {
    contact_li $x $tap_y
}
bar left [sd MRP left $x_rp] $tap_y [sdmid MRP $y_of(MRP)]
bar right [sd MFCN right $x_fcn] $tap_y [sdmid MFCN $y_of(MFCN)]
bar left [sd MDCP left $x_dcp] [sdmid MDCP $y_dcp] $tap_y
bar right $p_right [sdmid MDBPB [py MDBPB]] [expr {$tap_y + 0.16}]
contact_li [expr {$p_right + 0.06}] $tap_y
set fn_vdd [sd MFN left $x_fn]
stack12 $fn_vdd [sdmid MFN [py MFN]]
vline m2 $fn_vdd $tap_y [sdmid MFN [py MFN]] 0.3
stack12 $fn_vdd $tap_y
contact_li $fn_vdd $tap_y

# Place the reference
set y_a 2.1
set x_r0 4.0
set x_r1 9.4
set x_fcp 14.8
mos MR0 $x_r0 $y_a
mos MR1 $x_r1 $y_a
mos MFCP $x_fcp $y_a
foreach {name x} [list MR0 $x_r0 MR1 $x_r1 MFCP $x_fcp] {
    vline li [sd $name left $x] $ring_mid [sdmid $name $y_a] 0.17
}
set y_dcn 4.6
set x_dcn 6.5
mos MDCN $x_dcn $y_dcn
hline li 3.55 0 17.6 0.3
vline li [sd MDCN left $x_dcn] 3.55 [sdmid MDCN $y_dcn] 0.17

# Place the replica and sink
set y_rep 22.7
set x_rep 26.0
mos MREP $x_rep $y_rep
bridge MREP $x_rep $y_rep
set y_sink 25.0
set x_sink 25.0
mos MSINK $x_sink $y_sink

# Step the sink's source out past its gate strip before running it up to
# the ring, as the strip ends only 0.06 um short of the contact.
set sink_vss [expr {[sd MSINK right $x_sink] + 0.45}]
hline li [sdmid MSINK $y_sink] [sd MSINK right $x_sink] [expr {$sink_vss + 0.085}] 0.34
vline li $sink_vss [sdmid MSINK $y_sink] $top_mid 0.17
puts "bgmi_rowhalf: bias devices placed"

# Wire IBIAS
set ibias_x 3.7
set ibias_y 8.0
rect m3 0 [expr {$ibias_y - 0.2}] [expr {$ibias_x + 0.165}] [expr {$ibias_y + 0.2}]
stack23 $ibias_x $ibias_y
hline m1 [gatey MR0 $y_a] [expr {$x_r0 - 2.0}] [expr {$x_fcp + 2.0}] 0.23
vline m1 [sd MR0 right $x_r0] [sdmid MR0 $y_a] [gatey MR0 $y_a] 0.23
stack12 $ibias_x [gatey MR0 $y_a]
vline m2 $ibias_x [gatey MR0 $y_a] $ibias_y 0.3

# Wire PREF
set pref_x [sd MR1 right $x_r1]
set pref_y [gatey MFN [py MFN]]
set fn_gate [expr {$fn_vdd + 0.75}]
stack12 $pref_x [sdmid MR1 $y_a]
vline m2 $pref_x [sdmid MR1 $y_a] $pref_y 0.3
stack12 $pref_x $pref_y
hline m1 $pref_y 3.0 [expr {[sd MFCN right $x_fcn] + 0.2}] 0.23
diode MRP right [sd MRP right $x_rp] $y_of(MRP)
hline m2 $pref_y $pref_x $fn_gate 0.3
stack12 $fn_gate $pref_y

# Drop VCP
drop [sd MFCP right $x_fcp] [sdmid MFCP $y_a] VCP
diode MDCP right [sd MDCP right $x_dcp] $y_dcp
drop [sd MDCP right $x_dcp] [sdmid MDCP $y_dcp] VCP

# Drop VCN
diode MDCN right [sd MDCN right $x_dcn] $y_dcn
drop [sd MDCN right $x_dcn] [sdmid MDCN $y_dcn] VCN
drop [sd MFCN left $x_fcn] [sdmid MFCN $y_of(MFCN)] VCN

# Drop VCASN
drop [sd MFCA right $x_fca] [expr {$y_of(MFCA) - 3.9}] VCASN
drop 32.0 [gatey MDCAA [ny MDCAA]] VCASN

# Drop VBN and VBP
drop 34.0 [gatey MDBNB [ny MDBNB]] VBN
drop [expr {$n_right + 0.155}] [sdmid MFPA [ny MFPA1]] VBP

# Join and drop VZ
set vz_y 24.3
set vz_x 22.855
set vz_ends [list [sd MREP left $x_rep] [sdmid MREP $y_rep] \
    [sd MREP right $x_rep] [sdmid MREP $y_rep] [sd MSINK left $x_sink] [sdmid MSINK $y_sink]]
foreach {x y} $vz_ends {
    stack12 $x $y
    vline m2 $x [expr {min($y, $vz_y)}] [expr {max($y, $vz_y)}] 0.3
}
hline m2 $vz_y [expr {[sd MREP left $x_rep] - 0.15}] [expr {[sd MREP right $x_rep] + 0.15}] 0.3
vline m2 $vz_x [dict get $track VZ] $vz_y 0.3
stack23 $vz_x [dict get $track VZ]

# Feed VCOM
set vcom_x [dict get $strap VCOM]
strap12 $vcom_x [gatey MREP $y_rep]
hline m1 [gatey MREP $y_rep] $vcom_x [expr {[sd MREP left $x_rep] + 0.4}] 0.23

# Place CFX
set x_cfx 33.4
set y_cfx 23.9
place CFX cap_mim_m3_1 $x_cfx $y_cfx [list w [dim CFX w] l [dim CFX l]]

# Take MREP's drain, MSINK's gate and MFXA's drain straight up into CFX's
# bottom plate, outside the MIM layer, so that FX has no wire of its own.
set fx_x $x_rep
rect m3 [expr {$fx_x - 0.3}] [expr {[sdmid MREP $y_rep] - 0.3}] [expr {$x_cfx - 5.8}] \
    [expr {[gatey MSINK $y_sink] + 0.3}]
m1tom3 $fx_x [sdmid MREP $y_rep]
m1tom3 $fx_x [gatey MSINK $y_sink]
m1tom3 $p_right [sdmid MFXA [py MFXA]]

# Tie the top plate to VSS
set cfx_vss_x 25.0
rect m4 [expr {$cfx_vss_x - 0.35}] 28.2 [expr {$x_cfx - 4.4}] [expr {$top_mid + 0.3}]
stack34 $cfx_vss_x $top_mid
m1tom3 $cfx_vss_x $top_mid
contact_li $cfx_vss_x $top_mid

# Place the select inverter, gates facing. Take the pfet's middle from its
# origin: the bottom gate contact puts the diffusion 0.36 um above sdmid.
set x_si 9.3
set y_sin 8.6
set y_sip 10.6
mos MSIN $x_si $y_sin
mos MSIP $x_si $y_sip {topc 0 botc 1}
set sin_mid [sdmid MSIN $y_sin]
set sip_mid [expr {$y_sip + 0.18}]
set si_source [sd MSIN left $x_si]
set si_drain [sd MSIN right $x_si]

# Join the gates
set selb_x 8.2
set gate_y 9.45
vline m1 $x_si [expr {[gatey MSIN $y_sin] - 0.115}] [expr {$y_sip - 0.525}] 0.29
hline m1 $gate_y $selb_x $x_si 0.23

# Extend the well up into the row's well
rect nwell 7.8 [expr {$y_sip - 0.82}] 10.1 13.45

# Tap the well and the substrate beside the sources
set x_tap 8.35
foreach {y layer cut} [list $sip_mid nsd nsc $sin_mid psd psc] {
    rect $layer [expr {$x_tap - 0.25}] [expr {$y - 0.25}] [expr {$x_tap + 0.25}] [expr {$y + 0.25}]
    square $cut $x_tap $y 0.17
    hline li $y [expr {$x_tap - 0.165}] $si_source 0.17
    contact_li $x_tap $y
}

# Feed VDD and VSS from the straps
strap12 $vdd_x $sip_mid
hline m1 $sip_mid $vdd_x $si_source 0.3
set vss_x [dict get $strap VSS]
strap12 $vss_x $sin_mid
hline m1 $sin_mid $vss_x $si_source 0.3

# Cut the SELB line: SELB comes in from the left edge, SEL leaves to the right
set sel_y [dict get $track SEL]
box [expr {$selb_x + 0.48}]um [expr {$sel_y - 0.2}]um [expr {$si_drain - 0.48}]um [expr {$sel_y + 0.2}]um
erase m3

# Drop SELB to the gates
stack12 $selb_x $gate_y
vline m2 $selb_x $sel_y $gate_y 0.3
stack23 $selb_x $sel_y

# Join the drains and drop SEL
stack12 $si_drain $sin_mid
stack12 $si_drain $sip_mid
vline m2 $si_drain $sel_y $sip_mid 0.3
stack23 $si_drain $sel_y
puts "bgmi_rowhalf: select inverter placed"

# Label the ports
pin VCOM m2 1.45 14.0 1.75 15.0 1
pin IBIAS m3 0 7.8 0.5 8.2 2
pin SELB m3 0 [expr {$sel_y - 0.15}] 0.5 [expr {$sel_y + 0.15}] 3
pin SEL m3 36.0 [expr {$sel_y - 0.15}] 37.0 [expr {$sel_y + 0.15}] 4
set index 5
foreach net {VZ VBP VCP VCN VBN VCASN VDD} {
    set y [dict get $track $net]
    pin $net m3 36.0 [expr {$y - 0.15}] 37.0 [expr {$y + 0.15}] $index
    incr index
}
pin VSS m2 0.8 14.0 1.1 15.0 12

draw_finish
