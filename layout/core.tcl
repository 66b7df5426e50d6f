set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here comp.tcl]
source [file join $here tcap.tcl]
source [file join $here mirror.tcl]

namespace eval core {}

# place a drawn cell with its origin at (x, y)
proc core::place {cell use x y} {
    lay::box_um $x $y $x $y
    getcell $cell child 0 0
    identify $use
    select clear
}

# signal wiring: Metal4 runs horizontally and Metal3 vertically, 0.3 um wide
proc core::h4 {x1 x2 y} {
    lay::wire metal4 0.3 $x1 $y $x2 $y
}

proc core::v3 {x y1 y2} {
    lay::wire metal3 0.3 $x $y1 $x $y2
}

# a cell's supply pad at (x, y) joined to the Metal3 rail at rail
proc core::tap {x y rail} {
    core::h4 $x $rail $y
    lay::rect metal4 [expr {$rail - 0.6}] [expr {$y - 0.3}] [expr {$rail + 0.6}] [expr {$y + 0.3}]
    foreach dx {-0.3 0.3} {
        lay::via 3 [expr {$rail + $dx}] $y
    }
}

# a core port: a Metal4 stub from a pad at (x, y) out to x = edge, labelled there
proc core::port {name x y edge} {
    core::h4 $x $edge $y
    lay::rect metal4 [expr {$edge - 0.3}] [expr {$y - 0.3}] [expr {$edge + 0.3}] [expr {$y + 0.3}]
    lay::label metal4 $edge $y $name
}

proc core::port_down {name x y bottom} {
    lay::wire metal4 0.3 $x $y $x $bottom
    lay::rect metal4 [expr {$x - 0.3}] [expr {$bottom - 0.3}] [expr {$x + 0.3}] [expr {$bottom + 0.3}]
    lay::label metal4 $x $bottom $name
}

# Capacitor A at x 0 and B at 48.55, 42.55 wide, at y 37.3 over their
# comparators, which sit 5.965 to the right so that RAMP (20.965 in the
# capacitor) is straight above INP (15.0 in the comparator). The mirror,
# 90 wide, has its axis of symmetry (44.0) on the axis of the two IOUT pins
# (45.55), 4 above the capacitors' top (76.9).
proc draw_core {} {
    draw_comp
    draw_tcap
    draw_mirror
    load core

    core::place tcap xcapa 0 37.3
    core::place tcap xcapb 48.55 37.3
    core::place comp xcompa 5.965 0
    core::place comp xcompb 54.515 0
    core::place mirror xmirror 1.55 80.9

    # mirror outputs to the capacitors, mirror-image paths through the
    # channel at 78.9
    foreach x1 {20.04 71.06} x2 {21.275 69.825} {
        lay::via 3 $x1 81.4
        core::v3 $x1 81.4 78.9
        lay::via 3 $x1 78.9
        core::h4 $x1 $x2 78.9
        lay::via 3 $x2 78.9
        core::v3 $x2 78.9 76.6
        lay::via 3 $x2 76.6
    }

    # ramps, straight down into the comparator inputs
    foreach x {20.965 69.515} {
        lay::wire metal4 0.3 $x 37.6 $x 35.0
    }

    # reference, bias, disable and supplies straight across both comparators
    foreach y {34.3 12.6 19.5 1.75 14.55} {
        core::h4 40.555 54.865 $y
    }

    # supply rails: VSS outside VDD on both sides
    foreach x {-4.5 -2.5 95.6 93.6} {
        lay::wire metal3 1.2 $x -2.0 $x 151.6
    }
    foreach {x y rail} {
        6.315 14.55 -4.5    6.315 1.75 -2.5
        0.3 50.43 -4.5      0.3 71.3 -2.5
        2.55 113.9 -4.5     3.35 101.5 -2.5
        89.105 14.55 95.6   89.105 1.75 93.6
        90.8 67.3 95.6      90.8 71.3 93.6
        90.55 113.9 95.6    89.75 101.5 93.6
    } {
        core::tap $x $y $rail
    }

    # switch lines of capacitor B down the channel between the capacitors
    foreach y {44.4 45.4} x {44.95 46.15} {
        core::h4 48.85 $x $y
        lay::via 3 $x $y
        core::v3 $x $y -3.0
    }

    # bias and disable from the mirror down to comparator A, left of the rails
    foreach {y1 y2 x} {111.5 12.6 -6.0  126.3 19.5 -7.0} {
        core::h4 1.85 $x $y1
        lay::via 3 $x $y1
        core::v3 $x $y1 $y2
        lay::via 3 $x $y2
    }

    # ports
    core::port ENI 2.45 112.1 -8.5
    core::port CHGA 0.3 44.4 -8.5
    core::port RSTA 0.3 45.4 -8.5
    core::port VREFC 6.315 34.3 -8.5
    core::port PB 6.315 12.6 -8.5
    core::port ENIB 6.315 19.5 -8.5
    core::port_down SET 36.765 0.35 -3.0
    core::port_down RST 85.315 0.35 -3.0
    foreach name {CHGB RSTB} x {44.95 46.15} {
        lay::via 3 $x -3.0
        lay::rect metal4 [expr {$x - 0.3}] -3.3 [expr {$x + 0.3}] -2.7
        lay::label metal4 $x -3.0 $name
    }
    lay::label metal3 -4.5 150.6 VSS
    lay::label metal3 -2.5 150.6 VDD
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
