# BGMI tile fill pattern

set root [file normalize [file join [file dirname [info script]] ..]]
set tile [file join $root build layout bgmi_tile.gds]
set pattern [file join $root build layout bgmi_tile_fill.gds]

if {![file exists $tile]} {
    error "fill: $tile is missing; draw bgmi_tile first"
}
file delete -force $pattern
drc off
snap internal
scalegrid 1 2

# Read the drawn tile
puts "fill: reading $tile"
gds read $tile
load bgmi_tile
select top cell
expand

# Flatten it into the cell that will hold the pattern
flatten -nolabels bgmi_tile_fill
load bgmi_tile_fill
select top cell

# Write only the fill layers, from the kit's waffle rules
puts "fill: generating the pattern"
cif ostyle "wafflefill()"
if {![string match wafflefill* [cif list ostyle]]} {
    error "fill: the kit has no wafflefill output style"
}
gds write $pattern
puts "fill: wrote $pattern"
quit -noprompt
