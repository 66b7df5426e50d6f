namespace eval comp {
    # edge pin column, pad size
    variable edge 0.35
    variable pad 0.6
}

# a Metal4 pin pad at (x, y) over a net on metal n, labelled as port name
proc comp::pin {name n x y} {
    variable pad
    if {$n < 4} {
        lay::stack $n 4 $x $y
    }
    set h [expr {$pad / 2.0}]
    lay::rect metal4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    lay::label metal4 $x $y $name
    return [list [expr {round($x * 1000) / 1000.0}] [expr {round($y * 1000) / 1000.0}]]
}

# a dummy unit of the input pair: drain strip and gate bar tied to the ring
proc comp::dummy {x0 y0 w} {
    lay::rect metal1 [expr {$x0 - 0.08}] [expr {$y0 + 1.5}] [expr {$x0 + 0.64}] [expr {$y0 + 2.0}]
    lay::rect metal1 [expr {$x0 + 0.38}] [expr {$y0 + $w + 0.4}] [expr {$x0 + 0.64}] [expr {$y0 + $w + 0.89}]
}

# Metal1 that the generator leaves under the minimum area (0.09 um2) on a
# short device: the lower gate bar of a one-finger 0.13 um gate, and the
# strips of a 0.3 um wide one. Each grows sideways, keeping 0.18 um from
# the ring and from its neighbour, because the gate bars leave no room above
# or below.
proc comp::fill {dev w} {
    lassign [dict get $dev ring] x0 y0 x1 y1
    lay::rect metal1 [expr {$x0 + 0.28}] [expr {$y0 + 0.29}] [expr {$x1 - 0.28}] [expr {$y0 + 0.45}]
    if {$w < 0.4} {
        set xm [expr {($x0 + $x1) / 2.0}]
        lay::rect metal1 [expr {$x0 + 0.26}] [expr {$y0 + 0.63}] [expr {$xm - 0.09}] [expr {$y0 + 0.85}]
        lay::rect metal1 [expr {$xm + 0.09}] [expr {$y0 + 0.63}] [expr {$x1 - 0.26}] [expr {$y0 + 0.85}]
    }
}

proc draw_comp {} {
    set edge $comp::edge
    load comp

    # rows: input pair on top, NMOS in the middle, PMOS at the bottom
    set a 2.2
    set yq 2.3
    set yn [expr {$yq + 12.8}]
    set yp [expr {$yn + 8.1}]
    set px [expr {$a + 5.6}]
    set right [expr {$a + 32.74}]
    set xr [expr {$right - $edge}]

    # vertical runs between the rows; where one passes a row, the devices
    # beside it sit 1 um apart, so that it keeps 0.21 um from both drain buses
    set xtail [expr {$a - 0.9}]
    set xn1 [expr {$a + 7.26}]
    set xn2 [expr {$a + 20.68}]
    set xx [expr {$a + 25.46}]
    set xout [expr {$a + 28.6}]
    set xenib [expr {$a + 30.155}]
    set xeni [expr {$a + 31.52}]

    # input pair, D A B B A D in one well tied to the tail; every unit in
    # one orientation, 0.6 um apart so that the drain buses stay apart
    set units {}
    for {set k 0} {$k < 6} {incr k} {
        set x0 [expr {$px + 2.5 * $k}]
        lappend units [lay::mos pair$k pmos 8 0.5 1 $x0 $yp]
    }
    lay::rect nwell [expr {$px - 0.46}] [expr {$yp - 0.46}] [expr {$px + 14.4 + 0.46}] [expr {$yp + 9.64}]
    comp::dummy $px $yp 8
    comp::dummy [expr {$px + 12.5}] $yp 8

    # tail bus, pair sources and rings
    lay::wire metal2 0.3 $xtail [expr {$yp - 0.55}] [expr {$px + 14.4}] [expr {$yp - 0.55}]
    lay::stack 2 3 $xtail [expr {$yp - 0.55}]

    # pair drains: n2 on the upper track, n1 below it
    set yn2 [expr {$yn + 6.2}]
    set yn1 [expr {$yn + 5.6}]
    foreach k {1 2 3 4} net {n1 n2 n2 n1} {
        set xd [lindex [dict get [lindex $units $k] dx] 0]
        set yt [expr {$net eq "n1" ? $yn1 : $yn2}]
        lay::wire metal3 0.2 $xd [expr {$yp - 1.25}] $xd $yt
        lay::via 2 $xd $yt
    }

    # pair gates: INP on Metal2 over units 1 and 4, INN on Metal1 between 2 and 3
    set gy [lindex [dict get [lindex $units 1] gate] 1]
    set ya [expr {$yp + 10.3}]
    set ginp {}
    foreach k {1 4} {
        set gx [lindex [dict get [lindex $units $k] gate] 0]
        lay::wire metal1 0.3 $gx $gy $gx $ya
        lay::via 1 $gx $ya
        lappend ginp $gx
    }
    lay::wire metal2 0.3 [lindex $ginp 0] $ya [lindex $ginp 1] $ya
    set g2 [lindex [dict get [lindex $units 2] gate] 0]
    set g3 [lindex [dict get [lindex $units 3] gate] 0]
    lay::wire metal1 0.3 $g2 $gy $g3 $gy

    # INN crosses the INP line once, at unit 2
    set yinn [expr {$yp + 11.1}]
    lay::stack 1 3 $g2 $gy
    lay::wire metal3 0.2 $g2 $gy $g2 $yinn
    lay::wire metal3 0.3 $edge $yinn $xr $yinn

    # INP rises straight from the middle of its gate line to the top edge
    set xc [expr {$px + 7.2}]
    set ytop [expr {$yp + 11.8}]
    lay::wire metal2 0.3 $xc $ya $xc $ytop

    # NMOS row, the two load devices side by side in one orientation
    set nrow {
        offtail 0.3 0.13 3.1
        enin    0.3 0.13 5.23
        offn1   0.3 0.13 7.76
        load1   4   1    9.89
        load2   4   1    14.27
        offn2   0.3 0.13 18.65
        gain    4   1    21.18
        outn    0.5 0.13 25.96
        offout  0.3 0.13 28.09
    }
    set n [dict create]
    foreach {name w l x} $nrow {
        set nf [expr {$w > 1 ? 2 : 1}]
        dict set n $name [lay::mos $name nmos $w $l $nf [expr {$a + $x}] $yn]
        if {$l < 0.2} {
            comp::fill [dict get $n $name] $w
        }
    }
    set ydn [expr {$yn - 1.25}]
    set ysn [expr {$yn - 0.55}]

    # VSS bus over the whole width
    lay::wire metal2 0.3 $edge $ysn $xr $ysn

    # NMOS drains: tail, n1 and n2 joined on Metal3, x and OUT
    lay::wire metal3 0.3 $xtail $ydn [lindex [dict get $n offtail dbus] 0] $ydn
    lay::rect metal3 [expr {$xn1 - 0.1}] [expr {$ydn - 0.15}] [lindex [dict get $n load1 dbus] 1] [expr {$ydn + 0.15}]
    lay::rect metal3 [lindex [dict get $n load2 dbus] 0] [expr {$ydn - 0.15}] [expr {$xn2 + 0.1}] [expr {$ydn + 0.15}]
    lay::rect metal3 [lindex [dict get $n gain dbus] 0] [expr {$ydn - 0.15}] [expr {$xx + 0.1}] [expr {$ydn + 0.15}]
    lay::wire metal3 0.3 [lindex [dict get $n outn dbus] 0] $ydn [lindex [dict get $n offout dbus] 1] $ydn
    lay::wire metal3 0.2 $xn1 $ydn $xn1 $yn1
    lay::via 2 $xn1 $yn1
    lay::wire metal3 0.2 $xn2 $ydn $xn2 $yn2
    lay::via 2 $xn2 $yn2
    lay::wire metal2 0.3 $xn1 $yn1 [lindex [dict get [lindex $units 4] dx] 0] $yn1
    set ggain [dict get $n gain gate]
    lay::wire metal2 0.3 [lindex [dict get [lindex $units 2] dx] 0] $yn2 [lindex $ggain 0] $yn2

    # mirror gates from n1, gain gate from n2
    set gl1 [dict get $n load1 gate]
    set gl2 [dict get $n load2 gate]
    lay::wire metal1 0.3 [lindex $gl1 0] [lindex $gl1 1] [lindex $gl2 0] [lindex $gl2 1]
    lay::wire metal3 0.2 [lindex $gl1 0] $yn1 [lindex $gl1 0] [lindex $gl1 1]
    lay::via 2 [lindex $gl1 0] $yn1
    lay::stack 1 3 {*}$gl1
    lay::wire metal3 0.2 [lindex $ggain 0] $yn2 [lindex $ggain 0] [lindex $ggain 1]
    lay::via 2 [lindex $ggain 0] $yn2
    lay::stack 1 3 {*}$ggain

    # VSS line between the pair's tracks and the second stage, tied to the
    # outer NMOS rings, so that INP never runs next to x or OUT
    set yshield [expr {$yn + 5.0}]
    lay::wire metal2 0.3 $edge $yshield $xr $yshield
    foreach xs [list [dict get $n offtail left] [dict get $n offout right]] {
        lay::wire metal1 0.16 $xs [expr {$yn + 0.6}] $xs $yshield
        lay::via 1 $xs $yshield
    }

    # ENIB line and the NMOS gates on it
    set yenib [expr {$yn + 4.4}]
    lay::wire metal2 0.3 $edge $yenib $xr $yenib
    foreach name {offtail enin offn1 offn2 offout} {
        lassign [dict get $n $name gate] gx gy
        lay::wire metal1 0.3 $gx $gy $gx $yenib
        lay::via 1 $gx $yenib
    }

    # PMOS row
    set prow {
        tail   pmos 64  1    8 0
        source pmos 16  1    2 12.66
        offx   pmos 0.3 0.13 1 23.43
        outp   pmos 2   0.13 1 25.96
        enip   pmos 0.3 0.13 1 29.39
    }
    set p [dict create]
    foreach {name type w l nf x} $prow {
        dict set p $name [lay::mos $name $type $w $l $nf [expr {$a + $x}] $yq]
        if {$l < 0.2} {
            comp::fill [dict get $p $name] $w
        }
    }
    # one well over the row, closing the gaps left for the vertical runs
    lay::rect nwell [expr {$a - 0.46}] [expr {$yq - 0.46}] [expr {$a + 30.92 + 0.46}] [expr {$yq + 9.64}]
    set ydp [expr {$yq - 1.25}]
    set ysp [expr {$yq - 0.55}]

    # VDD bus over the whole width
    lay::wire metal2 0.3 $edge $ysp $xr $ysp

    # PMOS drains
    lay::wire metal3 0.3 $xtail $ydp [lindex [dict get $p tail dbus] 0] $ydp
    lay::rect metal3 [lindex [dict get $p source dbus] 1] [expr {$ydp - 0.15}] [expr {$xx + 0.1}] [expr {$ydp + 0.15}]
    lay::wire metal3 0.3 [lindex [dict get $p outp dbus] 0] $ydp $xout $ydp
    lay::wire metal3 0.3 [lindex [dict get $p enip dbus] 1] $ydp $xeni $ydp

    # tail run on the left
    lay::wire metal3 0.2 $xtail $ydp $xtail [expr {$yp - 0.55}]

    # PB line and its gates
    set ypb [expr {$yq + 10.3}]
    lay::wire metal2 0.3 $edge $ypb $xr $ypb
    foreach name {tail source} {
        lassign [dict get $p $name gate] gx gy
        lay::wire metal1 0.3 $gx $gy $gx $ypb
        lay::via 1 $gx $ypb
    }

    # x: gain drain, source and pull-up drains, both inverter gates
    set yx [lindex [dict get $n outn gate] 1]
    lay::wire metal3 0.2 $xx $ydp $xx $yx
    lay::via 2 $xx $yx
    lay::wire metal2 0.3 $xx $yx [lindex [dict get $n outn gate] 0] $yx
    lay::stack 1 2 {*}[dict get $n outn gate]
    lassign [dict get $p outp gate] gx gy
    lay::via 2 $xx $gy
    lay::wire metal2 0.3 $xx $gy $gx $gy
    lay::via 1 $gx $gy

    # eni: its own line under the NMOS drains
    set yeni [expr {$yn - 1.9}]
    lay::wire metal2 0.3 [lindex [dict get $n enin dx] 0] $yeni $xeni $yeni
    lay::wire metal3 0.2 [lindex [dict get $n enin dx] 0] $ydn [lindex [dict get $n enin dx] 0] $yeni
    lay::via 2 [lindex [dict get $n enin dx] 0] $yeni
    lay::wire metal3 0.2 $xeni $ydp $xeni $yeni
    lay::via 2 $xeni $yeni
    lassign [dict get $p offx gate] gx gy
    lay::via 2 $gx $yeni
    lay::wire metal3 0.2 $gx $yeni $gx $gy
    lay::stack 1 3 $gx $gy

    # ENIB down the right side to the PMOS of the enable inverter
    lassign [dict get $p enip gate] gx gy
    lay::via 2 $xenib $yenib
    lay::wire metal3 0.2 $xenib $yenib $xenib $gy
    lay::stack 1 3 $gx $gy

    # OUT down to the bottom edge
    set yout [expr {$comp::pad / 2.0 + 0.05}]
    lay::wire metal3 0.2 $xout $ydn $xout $yout

    # pins
    set pins [dict create]
    dict lappend pins INP [comp::pin INP 2 $xc $ytop]
    dict lappend pins OUT [comp::pin OUT 3 $xout $yout]
    foreach x [list $edge $xr] {
        dict lappend pins INN [comp::pin INN 3 $x $yinn]
        dict lappend pins ENIB [comp::pin ENIB 2 $x $yenib]
        dict lappend pins PB [comp::pin PB 2 $x $ypb]
        dict lappend pins VDD [comp::pin VDD 2 $x $ysp]
        dict lappend pins VSS [comp::pin VSS 2 $x $ysn]
    }

    select top cell
    set bbox [box values]
    select clear
    return [dict create pins $pins bbox $bbox]
}
