# davreadoutsizer package index

package ifneeded drs 0.1 [list apply {{dir} {
    namespace eval ::drs {}
    source [file join $dir sizes.tcl]
    source [file join $dir ngspice.tcl]
    source [file join $dir tables.tcl]
    source [file join $dir equations.tcl]
    source [file join $dir noise.tcl]
    source [file join $dir sizing.tcl]
    source [file join $dir predict.tcl]
    source [file join $dir check.tcl]
    package provide drs 0.1
}} $dir]
