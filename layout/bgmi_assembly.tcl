# Slice and tile assembly helpers

set root [file normalize [file join [file dirname [info script]] ..]]

# Start a cell of its own in build/layout, reading the drawn cells from their
# GDS, which holds them exactly
proc assembly_start {cell} {
    global root outdir gds
    set outdir [file join $root build layout $cell]
    set gds [file join $root build layout $cell.gds]
    file delete -force $outdir $gds
    file mkdir $outdir
    cd $outdir
    scalegrid 1 2
    foreach part {bgmi_pixel bgmi_rowhalf} {
        set path [file join $root build layout $part.gds]
        if {![file exists $path]} {
            error "$cell: $path is missing; draw $part first"
        }
        gds read $path
    }
    load $cell
    snap internal
}

proc assembly_place {part name x y} {
    box 0 0 0 0
    getcell $part child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# Label a port on a piece of metal of the top cell
proc assembly_pin {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port make $index
}

proc assembly_finish {} {
    global gds
    select top cell
    writeall force
    gds write $gds
    quit -noprompt
}
