set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
source [file join $here comp.tcl]
source [file join $here tcap.tcl]
source [file join $here mirror.tcl]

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

proc core::leftmost {pins name} {
    return [lindex [lsort -real -index 0 [dict get $pins $name]] 0]
}

# signal wiring: Metal4 runs horizontally and Metal3 vertically, 0.3 um wide
proc core::h4 {x1 x2 y} {
    lay::wire metal4 0.3 $x1 $y $x2 $y
}

proc core::v3 {x y1 y2} {
    lay::wire metal3 0.3 $x $y1 $x $y2
}

# a supply rail on Metal3, and a pad joined to it along the pad's row
proc core::rail {x y1 y2 width} {
    lay::wire metal3 $width $x $y1 $x $y2
}

proc core::tap {pad x width} {
    lassign $pad xp yp
    core::h4 $xp $x $yp
    set h [expr {$width / 2.0}]
    lay::rect metal4 [expr {$x - $h}] [expr {$yp - 0.3}] [expr {$x + $h}] [expr {$yp + 0.3}]
    foreach dx {-0.3 0.3} {
        lay::via 3 [expr {$x + $dx}] $yp
    }
}

# a core port: a Metal4 stub from a pad out to (x, its row), labelled there
proc core::port {name pad x} {
    lassign $pad xp yp
    core::h4 $xp $x $yp
    lay::rect metal4 [expr {$x - 0.3}] [expr {$yp - 0.3}] [expr {$x + 0.3}] [expr {$yp + 0.3}]
    lay::label metal4 $x $yp $name
}

proc core::port_down {name pad y} {
    lassign $pad xp yp
    lay::wire metal4 0.3 $xp $yp $xp $y
    lay::rect metal4 [expr {$xp - 0.3}] [expr {$y - 0.3}] [expr {$xp + 0.3}] [expr {$y + 0.3}]
    lay::label metal4 $xp $y $name
}

proc draw_core {} {
    set channel $core::channel
    set comp [draw_comp]
    set tcap [draw_tcap]
    set mirror [draw_mirror]

    load core

    # both ramp capacitors side by side in one orientation, each comparator
    # under its capacitor with its input straight below the ramp pin
    set capw [lindex [dict get $tcap bbox] 2]
    set compw [lindex [dict get $comp bbox] 2]
    set comph [lindex [dict get $comp bbox] 3]
    set xa 0
    set xb [expr {$capw + $channel}]
    set ycap [expr {$comph + 2.0}]
    set shift [expr {[lindex [core::pin [dict get $tcap pins] RAMP] 0] - [lindex [core::pin [dict get $comp pins] INP] 0]}]
    set capa [core::place tcap xcapa $xa $ycap [dict get $tcap pins]]
    set capb [core::place tcap xcapb $xb $ycap [dict get $tcap pins]]
    set compa [core::place comp xcompa [expr {$xa + $shift}] 0 [dict get $comp pins]]
    set compb [core::place comp xcompb [expr {$xb + $shift}] 0 [dict get $comp pins]]

    # the mirror above both capacitors, centred on them, so that its two
    # outputs reach the capacitors along mirror-image paths
    set mirrorw [lindex [dict get $mirror bbox] 2]
    set xm [expr {($xb + $capw - $mirrorw) / 2.0}]
    set captop [expr {$ycap + [lindex [dict get $tcap bbox] 3]}]
    set ym [expr {$captop + 4.0}]
    set mir [core::place mirror xmirror $xm $ym [dict get $mirror pins]]
    set ychannel [expr {$captop + 2.0}]
    foreach name {OUTA OUTB} cap [list $capa $capb] {
        lassign [core::pin $mir $name] x1 y1
        lassign [core::pin $cap IOUT] x2 y2
        lay::via 3 $x1 $y1
        core::v3 $x1 $y1 $ychannel
        lay::via 3 $x1 $ychannel
        core::h4 $x1 $x2 $ychannel
        lay::via 3 $x2 $ychannel
        core::v3 $x2 $ychannel $y2
        lay::via 3 $x2 $y2
    }

    # ramps, straight down into the comparator inputs
    foreach cap [list $capa $capb] comp [list $compa $compb] {
        lassign [core::pin $cap RAMP] x y1
        lassign [core::pin $comp INP] x y2
        lay::wire metal4 0.3 $x $y1 $x $y2
    }

    # reference, bias and disable run straight across both comparators
    foreach name {INN PB ENIB VDD VSS} {
        core::h4 [lindex [core::pin $compa $name 1] 0] [lindex [core::pin $compb $name 0] 0] [lindex [core::pin $compa $name 1] 1]
    }

    # supply rails at both sides
    set left [expr {-$channel / 2.0}]
    set right [expr {$xb + $capw + $channel / 2.0}]
    set top [expr {$ym + [lindex [dict get $mirror bbox] 3]}]
    set vss_left [expr {$left - 1.5}]
    set vdd_left [expr {$left + 0.5}]
    set vss_right [expr {$right + 1.5}]
    set vdd_right [expr {$right - 0.5}]
    foreach x [list $vss_left $vdd_left $vss_right $vdd_right] {
        core::rail $x -2 $top 1.2
    }
    # each cell's supply pads, left ones to the left rails, right ones to the right
    foreach cell [list $compa $capa $mir] {
        core::tap [core::pin $cell VSS 0] $vss_left 1.2
        core::tap [core::pin $cell VDD 0] $vdd_left 1.2
    }
    foreach cell [list $compb $capb $mir] {
        core::tap [core::pin $cell VSS 1] $vss_right 1.2
        core::tap [core::pin $cell VDD 1] $vdd_right 1.2
    }

    # switch lines of capacitor B down the channel between the capacitors
    set xchg [expr {$capw + $channel / 2.0 - 0.6}]
    set xrst [expr {$capw + $channel / 2.0 + 0.6}]
    set ybottom -3.0
    foreach name {CHG RST} x [list $xchg $xrst] {
        lassign [core::pin $capb $name] xp yp
        core::h4 $xp $x $yp
        lay::via 3 $x $yp
        core::v3 $x $yp $ybottom
    }

    # bias and disable from the mirror down to the comparators, left of the
    # rails
    set xpb [expr {$vss_left - 1.5}]
    set xenib [expr {$vss_left - 2.5}]
    foreach name {PB ENIB} x [list $xpb $xenib] {
        lassign [core::leftmost $mir $name] xp yp
        lassign [core::leftmost $compa $name] xc yc
        core::h4 $xp $x $yp
        lay::via 3 $x $yp
        core::v3 $x $yp $yc
        lay::via 3 $x $yc
    }

    # ports
    set edge [expr {$vss_left - 4.0}]
    core::port ENI [core::leftmost $mir ENI] $edge
    core::port CHGA [core::pin $capa CHG] $edge
    core::port RSTA [core::pin $capa RST] $edge
    core::port VREFC [core::pin $compa INN 0] $edge
    core::port PB [core::pin $compa PB 0] $edge
    core::port ENIB [core::pin $compa ENIB 0] $edge
    core::port_down SET [core::pin $compa OUT] $ybottom
    core::port_down RST [core::pin $compb OUT] $ybottom
    foreach name {CHGB RSTB} x [list $xchg $xrst] {
        lay::via 3 $x $ybottom
        lay::rect metal4 [expr {$x - 0.3}] [expr {$ybottom - 0.3}] [expr {$x + 0.3}] [expr {$ybottom + 0.3}]
        lay::label metal4 $x $ybottom $name
    }
    lay::label metal3 $vss_left [expr {$top - 1.0}] VSS
    lay::label metal3 $vdd_left [expr {$top - 1.0}] VDD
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
