set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here comp.tcl]

namespace eval core {
    # gaps between cells: routing channels for Metal3 (vertical) and Metal4
    # (horizontal)
    variable channel 6.0
}

# place a drawn cell with its origin at (x, y) and return its pins moved there
proc core::place {cell use x y pins} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    identify $use
    select clear
    set moved [dict create]
    dict for {name points} $pins {
        foreach point $points {
            lassign $point px py
            dict lappend moved $name [list [expr {$px + $x}] [expr {$py + $y}]]
        }
    }
    return $moved
}

proc core::pin {pins name {index 0}} {
    return [lindex [dict get $pins $name] $index]
}

proc draw_core {} {
    set comp [draw_comp]

    load core
    set width [lindex [dict get $comp bbox] 2]
    set compa [core::place comp xcompa 0 0 [dict get $comp pins]]
    set compb [core::place comp xcompb [expr {$width + $core::channel}] 0 [dict get $comp pins]]
}

if {[catch {
    draw_core
    load core
    gds write core.raw.gds
} message]} {
    puts stderr "error: $message\n$::errorInfo"
    exit 1
}
quit -noprompt
