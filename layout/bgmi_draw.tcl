# Drawing helpers for the pixel and the row half

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tool sizes.tcl]
set sizes [sizes::load [file join $root design bgmi.sizes.tcl]]

# Start a cell in build/layout, drawing the devices of one group of the sizes
proc draw_start {cell sizes_group} {
    global root outdir gds group
    set group $sizes_group
    set outdir [file join $root build layout $cell]
    set gds [file join $root build layout $cell.gds]
    file delete -force $outdir $gds
    file mkdir $outdir
    cd $outdir

    # Set the 5 nm grid before the first cell, or Magic writes .mag files
    # rounded to 10 nm
    scalegrid 1 2
    load $cell
    snap internal
    box 0 0 0 0
}

proc draw_finish {} {
    global gds
    select top cell
    writeall force
    gds write $gds
    quit -noprompt
}

# Look up a size; a stacked device such as MN1B takes the sizes of MN1
proc dim {device key} {
    global sizes group
    if {![dict exists $sizes $group $device]} {
        set device [string range $device 0 end-1]
    }
    if {$key eq "nf" && ![dict exists $sizes $group $device nf]} {
        return 1
    }
    return [dict get $sizes $group $device $key]
}

# Give the generator the width of one finger
proc finger {device} {
    return [expr {[dim $device w] / double([dim $device nf])}]
}

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc square {layer x y side} {
    set half [expr {$side / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Place a kit device with its origin at x y
proc place {name model x y params} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name {*}$params
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

proc mos {name x y {extra {}}} {
    set params [list w [finger $name] l [dim $name l] nf [dim $name nf] \
        guard 0 topc 1 botc 0 {*}$extra]
    place $name [dim $name kind] $x $y $params
}

# Locate a contact of a generated device. Contacts sit a gate length plus
# 0.29 um apart, and an even nf puts one on the origin.
proc sd {name side x} {
    set offset [expr {[dim $name nf] * ([dim $name l] + 0.29) / 2.0}]
    switch -- $side {
        left { return [expr {$x - $offset}] }
        middle { return $x }
        right { return [expr {$x + $offset}] }
    }
    error "sd: no side $side"
}

proc diffy {name y} {
    set w [finger $name]
    set shift 0.155
    if {[string match pfet* [dim $name kind]]} { set shift 0.18 }
    return [list [expr {$y - $w / 2.0 - $shift}] [expr {$y + $w / 2.0 - $shift}]]
}

proc sdmid {name y} {
    lassign [diffy $name $y] bottom top
    return [expr {($bottom + $top) / 2.0}]
}

proc gatey {name y} {
    lassign [diffy $name $y] bottom top
    set gap 0.19
    if {[string match pfet* [dim $name kind]]} { set gap 0.235 }
    return [expr {$top + $gap + 0.085}]
}

# Find the origin that puts a device's diffusion top at top
proc below {name top} {
    lassign [diffy $name 0] bottom offset
    return [expr {$top - $offset}]
}

# Draw contacts and via stacks centred on x y
proc contact_li {x y} {
    square li $x $y 0.25
    square mcon $x $y 0.17
    square m1 $x $y 0.32
}

proc stack12 {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
    square m2 $x $y 0.32
}

proc stack23 {x y} {
    square m2 $x $y 0.38
    square via2 $x $y 0.28
    square m3 $x $y 0.33
}

proc stack34 {x y} {
    square m3 $x $y 0.6
    square via3 $x $y 0.32
    square m4 $x $y 0.34
}

proc stack45 {x y} {
    square m4 $x $y 1.18
    square via4 $x $y 1.18
    square m5 $x $y 1.6
}

proc m1tom3 {x y} {
    stack12 $x $y
    stack23 $x $y
}

# Put vias on a metal2 strap, whose own metal encloses them
proc strap12 {x y} {
    square m1 $x $y 0.32
    square via1 $x $y 0.26
}

proc strap23 {x y} {
    square via2 $x $y 0.28
    square m3 $x $y 0.33
}

proc pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $index
}

# Draw the ten row lines on metal3 across the cell and return their centres
proc row_lines {width} {
    set track {}
    set y 0.95
    foreach net {VDD VRST RSTB SEL VCP VBP VCN VZ VBN VCASN} {
        dict set track $net $y
        hline m3 $y 0 $width 0.3
        set y [expr {$y + 0.63}]
    }
    return $track
}

# Ring the cell's devices with p+ tap, inset 0.315 um so that the implants
# of two abutted cells keep their spacing
proc guard_ring {width height} {
    set inner 0.315
    set outer 0.815
    set middle [expr {($inner + $outer) / 2.0}]
    foreach {x1 y1 x2 y2} [list $inner $inner [expr {$width - $inner}] $outer \
            $inner [expr {$height - $outer}] [expr {$width - $inner}] [expr {$height - $inner}] \
            $inner $inner $outer [expr {$height - $inner}] \
            [expr {$width - $outer}] $inner [expr {$width - $inner}] [expr {$height - $inner}]] {
        rect psd $x1 $y1 $x2 $y2
        rect li $x1 $y1 $x2 $y2
    }

    # Run the ring's li out to the cell's edges, so that abutted cells share
    # VSS on metal and not only through the substrate
    foreach {x1 y1 x2 y2} [list 0 0 $width $outer 0 [expr {$height - $outer}] $width $height \
            0 0 $outer $height [expr {$width - $outer}] 0 $width $height] {
        rect li $x1 $y1 $x2 $y2
    }

    for {set at 1.5} {$at < $width - 1.0} {set at [expr {$at + 2.0}]} {
        square psc $at $middle 0.17
        square psc $at [expr {$height - $middle}] 0.17
    }
    for {set at 1.5} {$at < $height - 1.0} {set at [expr {$at + 2.0}]} {
        square psc $middle $at 0.17
        square psc [expr {$width - $middle}] $at 0.17
    }
}
