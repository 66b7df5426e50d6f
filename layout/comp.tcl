namespace eval comp {}

# a Metal4 pin pad at (x, y) over a net on metal n, labelled as port name
proc comp::pin {name n x y} {
    if {$n < 4} {
        lay::stack $n 4 $x $y
    }
    lay::rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lay::label metal4 $x $y $name
}

# a dummy unit of the input pair: drain strip and gate bar tied to the ring
proc comp::dummy {x0 y0 w} {
    lay::rect metal1 [expr {$x0 - 0.08}] [expr {$y0 + 1.5}] [expr {$x0 + 0.64}] [expr {$y0 + 2.0}]
    lay::rect metal1 [expr {$x0 + 0.38}] [expr {$y0 + $w + 0.4}] [expr {$x0 + 0.64}] [expr {$y0 + $w + 0.89}]
}

# Metal1 that the generator leaves under the minimum area (0.09 um2) on a
# one-finger 0.13 um device at (x0, y0): the lower gate bar, and the strips
# of a 0.3 um wide one. Each grows sideways, keeping 0.18 um from the ring
# and from its neighbour, because the gate bars leave no room above or below.
proc comp::fill {x0 y0 w} {
    lay::rect metal1 [expr {$x0 + 0.28}] [expr {$y0 + 0.29}] [expr {$x0 + 1.25}] [expr {$y0 + 0.45}]
    if {$w < 0.4} {
        lay::rect metal1 [expr {$x0 + 0.26}] [expr {$y0 + 0.63}] [expr {$x0 + 0.675}] [expr {$y0 + 0.85}]
        lay::rect metal1 [expr {$x0 + 0.855}] [expr {$y0 + 0.63}] [expr {$x0 + 1.27}] [expr {$y0 + 0.85}]
    }
}

# Rows from the bottom: PMOS at 2.3, NMOS at 15.1, the input pair at 23.2.
# Each device's sources meet a Metal2 bus 0.55 below its ring and its drains
# a Metal3 bus 1.25 below it. Vertical runs pass between the rows at x 1.3
# (tail), 9.46 (n1), 22.88 (n2), 27.66 (x), 30.8 (OUT), 32.355 (ENIB) and
# 33.72 (eni); where one passes a row, the devices beside it sit 1 um apart,
# so that it keeps 0.21 um from both drain buses. Pins are at x 0.35 and
# 34.59.
proc draw_comp {} {
    load comp

    # input pair, D A B B A D in one well tied to the tail; every unit in
    # one orientation, 0.6 um apart so that the drain buses stay apart
    foreach k {0 1 2 3 4 5} x {7.8 10.3 12.8 15.3 17.8 20.3} {
        lay::mos pair$k pmos 8 0.5 1 $x 23.2
    }
    lay::rect nwell 7.34 22.74 22.66 32.84
    comp::dummy 7.8 23.2 8
    comp::dummy 20.3 23.2 8

    # tail bus, pair sources and rings
    lay::track 22.65 1.3 22.2
    lay::stack 2 3 1.3 22.65

    # pair drains: n2 on the upper track, n1 below it
    foreach x {10.81 13.31 15.81 18.31} y {20.7 21.3 21.3 20.7} {
        lay::wire metal3 0.2 $x 21.95 $x $y
        lay::via 2 $x $y
    }

    # pair gates: INP on Metal2 over units 1 and 4, INN on Metal1 between 2 and 3
    foreach x {11.25 18.75} {
        lay::wire metal1 0.3 $x 32.83 $x 33.5
        lay::via 1 $x 33.5
    }
    lay::track 33.5 11.25 18.75
    lay::wire metal1 0.3 13.75 32.83 16.25 32.83

    # INN crosses the INP line once, at unit 2
    lay::stack 1 3 13.75 32.83
    lay::wire metal3 0.2 13.75 32.83 13.75 34.3
    lay::wire metal3 0.3 0.35 34.3 34.59 34.3

    # INP rises straight from the middle of its gate line to the top edge
    lay::wire metal2 0.3 15.0 33.5 15.0 35.0

    # NMOS row, the two load devices side by side in one orientation
    foreach {name w l nf x} {
        offtail 0.3 0.13 1 5.3
        enin    0.3 0.13 1 7.43
        offn1   0.3 0.13 1 9.96
        load1   4   1    2 12.09
        load2   4   1    2 16.47
        offn2   0.3 0.13 1 20.85
        gain    4   1    2 23.38
        outn    0.5 0.13 1 28.16
        offout  0.3 0.13 1 30.29
    } {
        lay::mos $name nmos $w $l $nf $x 15.1
        if {$l < 0.2} {
            comp::fill $x 15.1 $w
        }
    }

    # VSS bus over the whole width
    lay::track 14.55 0.35 34.59

    # NMOS drains: tail, n1 and n2 joined on Metal3, x and OUT
    lay::wire metal3 0.3 1.3 13.85 5.3 13.85
    lay::rect metal3 9.36 13.7 15.87 14.0
    lay::rect metal3 16.47 13.7 22.98 14.0
    lay::rect metal3 23.38 13.7 27.76 14.0
    lay::wire metal3 0.3 28.16 13.85 31.82 13.85
    lay::wire metal3 0.2 9.46 13.85 9.46 20.7
    lay::via 2 9.46 20.7
    lay::wire metal3 0.2 22.88 13.85 22.88 21.3
    lay::via 2 22.88 21.3
    lay::track 20.7 9.46 18.31
    lay::track 21.3 13.31 25.27

    # mirror gates from n1, gain gate from n2
    lay::wire metal1 0.3 13.98 18.73 18.36 18.73
    lay::wire metal3 0.2 13.98 20.7 13.98 18.73
    lay::via 2 13.98 20.7
    lay::stack 1 3 13.98 18.73
    lay::wire metal3 0.2 25.27 21.3 25.27 18.73
    lay::via 2 25.27 21.3
    lay::stack 1 3 25.27 18.73

    # VSS line between the pair's tracks and the second stage, tied to the
    # outer NMOS rings, so that INP never runs next to x or OUT
    lay::track 20.1 0.35 34.59
    foreach x {5.3 31.82} {
        lay::wire metal1 0.16 $x 15.7 $x 20.1
        lay::via 1 $x 20.1
    }

    # ENIB line and the NMOS gates on it
    lay::track 19.5 0.35 34.59
    foreach x {6.065 8.195 10.725 21.615 31.055} {
        lay::wire metal1 0.3 $x 17.03 $x 19.5
        lay::via 1 $x 19.5
    }

    # PMOS row
    foreach {name w l nf x} {
        tail   64  1    8 2.2
        source 16  1    2 14.86
        offx   0.3 0.13 1 25.63
        outp   2   0.13 1 28.16
        enip   0.3 0.13 1 31.59
    } {
        lay::mos $name pmos $w $l $nf $x 2.3
        if {$l < 0.2} {
            comp::fill $x 2.3 $w
        }
    }
    # one well over the row, closing the gaps left for the vertical runs
    lay::rect nwell 1.74 1.84 33.58 11.94

    # VDD bus over the whole width
    lay::track 1.75 0.35 34.59

    # PMOS drains
    lay::wire metal3 0.3 1.3 1.05 2.2 1.05
    lay::rect metal3 18.64 0.9 27.76 1.2
    lay::wire metal3 0.3 28.16 1.05 30.8 1.05
    lay::wire metal3 0.3 33.12 1.05 33.72 1.05

    # tail run on the left
    lay::wire metal3 0.2 1.3 1.05 1.3 22.65

    # PB line and its gates
    lay::track 12.6 0.35 34.59
    foreach x {8.23 16.75} {
        lay::wire metal1 0.3 $x 11.93 $x 12.6
        lay::via 1 $x 12.6
    }

    # x: gain drain, source and pull-up drains, both inverter gates
    lay::wire metal3 0.2 27.66 1.05 27.66 17.23
    lay::via 2 27.66 17.23
    lay::track 17.23 27.66 28.925
    lay::stack 1 2 28.925 17.23
    lay::via 2 27.66 5.93
    lay::track 5.93 27.66 28.925
    lay::via 1 28.925 5.93

    # eni: its own line under the NMOS drains
    lay::track 13.2 7.94 33.72
    lay::wire metal3 0.2 7.94 13.85 7.94 13.2
    lay::via 2 7.94 13.2
    lay::wire metal3 0.2 33.72 1.05 33.72 13.2
    lay::via 2 33.72 13.2
    lay::via 2 26.395 13.2
    lay::wire metal3 0.2 26.395 13.2 26.395 4.23
    lay::stack 1 3 26.395 4.23

    # ENIB down the right side to the PMOS of the enable inverter
    lay::via 2 32.355 19.5
    lay::wire metal3 0.2 32.355 19.5 32.355 4.23
    lay::stack 1 3 32.355 4.23

    # OUT down to the bottom edge
    lay::wire metal3 0.2 30.8 13.85 30.8 0.35

    # pins
    comp::pin INP 2 15.0 35.0
    comp::pin OUT 3 30.8 0.35
    foreach x {0.35 34.59} {
        comp::pin INN 3 $x 34.3
        comp::pin ENIB 2 $x 19.5
        comp::pin PB 2 $x 12.6
        comp::pin VDD 2 $x 1.75
        comp::pin VSS 2 $x 14.55
    }
}
