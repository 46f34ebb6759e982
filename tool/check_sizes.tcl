# Sizes check

source [file join [file dirname [file normalize [info script]]] sizes.tcl]

if {[llength $argv] != 3} {
    puts "sizes: error: usage: tclsh tool/check_sizes.tcl SIZES SPICE SUBCKT"
    exit 2
}
lassign $argv sizesPath spicePath subckt

# Load both views and compare the cell's group of the sizes file
set groups {bgmi_pixel devices bgmi_rowhalf rowhalf}
if {[catch {
    if {![dict exists $groups $subckt]} {
        error "no sizes group for subcircuit $subckt"
    }
    set group [dict get $groups $subckt]
    set sizes [sizes::load $sizesPath]
    set devices [sizes::spice_devices $spicePath $subckt]
    set mismatches [sizes::compare $sizes $devices 0.001 $group]
} message]} {
    puts "sizes: error: $message"
    exit 2
}

# Report the mismatches
foreach line $mismatches {
    puts $line
}
if {[llength $mismatches] > 0} {
    puts "sizes: [llength $mismatches] mismatches"
    exit 1
}
puts "sizes: [dict size [dict get $sizes $group]] devices agree"
exit 0
