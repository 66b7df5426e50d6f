namespace eval tcap {}

# a Metal4 pin pad with its label
proc tcap::pad {net x y} {
    lay::rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lay::label metal4 $x $y $net
}

# join a source bus (Metal2, y 1.65) at from to a drain bus (Metal3, y
# 0.95) at to, through a Metal2 jog and a via at x in the gap between two
# rings
proc tcap::join_buses {x from to} {
    lay::wire metal2 0.3 $from 1.65 $x 1.65
    lay::wire metal2 0.2 $x 1.65 $x 0.95
    lay::via 2 $x 0.95
    lay::wire metal3 0.3 $to 0.95 $x 0.95
}

# gate pad at (x, y) up to a switch line at top, through a via at the line
proc tcap::gate_to {x y top} {
    lay::rect metal1 [expr {$x - 0.15}] $y [expr {$x + 0.15}] [expr {$top + 0.105}]
    lay::via 1 $x $top
}

# The ramp capacitor (Metal5 plate from 4.2, 1.9, 37.7 square) is drawn over
# the switches, the dump resistor and the switch lines, so its VSS bottom
# plate screens them from the top plate. The switch rings stand at y 2.2,
# with their source buses at 1.65 and drain buses at 0.95. RAMP leaves the
# top plate through a TopMetal1 tab at the bottom edge, above the reset
# switch's drain and the RAMP pin.
proc draw_tcap {} {
    load tcap

    # capacitors
    lay::box_um 4.2 1.9 4.2 1.9
    magic::gencell sg13g2::cap_cmim xcap w 36.5 l 36.5 wmax 40 lmax 40
    # the supply compensation sits left of the big one, its bottom plate
    # (RST) next to the RST pin
    lay::box_um 0 8.5 0 8.5
    magic::gencell sg13g2::cap_cmim xpush w 2.4 l 2.4
    # both top plates are joined in TopMetal1, as wide as the small plate
    lay::rect metal6 2.6 9.3 5.2 11.3

    # switches, left to right: dump stack, charge, reset
    lay::mos xsteer2 nmos 2 0.13 1 11.5 2.2 0
    lay::mos xsteer1 nmos 2 0.13 1 14.33 2.2 0
    lay::mos xcharge nmos 4 0.13 2 16.86 2.2 0
    lay::mos xreset nmos 0.8 0.13 1 20.2 2.2 1
    # The lower gate bar of a single finger is too small for Metal1's
    # minimum area, so it is drawn out under the strips, 0.21 um from them
    # and 0.18 um from the ring.
    foreach x {11.5 14.33 20.2} {
        lay::rect metal1 [expr {$x + 0.26}] 2.49 [expr {$x + 1.27}] 2.65
    }

    # dump resistor, under the big capacitor left of the switches; its upper
    # head is tied to its own ring
    lay::box_um 8.8 0.9 8.8 0.9
    magic::gencell sg13g2::rppd xdump w 0.5 l 11 bar 0
    lay::rect metal1 9.7 12.985 10.5 13.275

    # rings joined in Metal1
    foreach {x1 x2} {10.42 11.5 13.03 14.33 15.86 16.86 18.9 20.2} {
        lay::rect metal1 $x1 2.85 $x2 3.15
    }

    # DUMP: dump stack's source to the resistor
    lay::track 1.65 9.61 11.5
    # MID
    tcap::join_buses 13.68 14.33 13.03
    # IOUT: the drain buses of the charge switch and the upper dump device
    # meet in the gap between them
    lay::wire metal3 0.3 15.86 0.95 16.86 0.95
    # RAMP: charge switch source to reset drain
    tcap::join_buses 19.55 18.9 20.2

    # RAMP tab: reset drain bus down to the pin, up through Metal5 and
    # TopVia1 to a TopMetal1 tab of the top plate; the Metal5 island is kept
    # 0.69 um below the bottom plate
    lay::wire metal3 0.2 20.965 0.3 20.965 0.95
    lay::stack 3 5 20.965 0.3
    lay::rect metal5 20.655 0 21.275 1.21
    lay::rect via5 20.655 0.59 21.275 1.21
    lay::rect metal6 20.145 0.22 21.785 2.9

    # VSS: reset source bus to the bottom plate through a Metal5 tab below
    # it. Via4 keeps 0.81 um from the MIM (Magic's MIM.i), so every via
    # to a bottom plate sits on a tab outside the plate.
    lay::track 1.65 21.73 22.65
    lay::rect metal5 22.3 1.3 22.7 2.0
    lay::stack 2 5 22.5 1.5
    # VSS line between the switch lines and the ramp devices
    lay::wire metal2 0.3 22.5 1.65 22.5 6.45
    lay::track 6.45 16.46 22.5

    # switch lines
    lay::track 7.1 0.3 17.88
    lay::track 8.1 0.3 20.965
    tcap::gate_to 17.88 5.83 7.1
    tcap::gate_to 12.265 5.83 8.1
    tcap::gate_to 15.095 5.83 8.1
    tcap::gate_to 20.965 4.63 8.1

    # pins
    tcap::pad CHG 0.3 7.1
    lay::stack 2 4 0.3 7.1
    tcap::pad RST 0.3 8.1
    lay::stack 2 5 0.3 8.1
    # Metal5 tab of the compensation plate down onto the RST pad
    lay::rect metal5 0 7.8 0.6 8.6
    tcap::pad RAMP 20.965 0.3

    tcap::pad IOUT 21.275 39.3
    lay::via 3 21.275 39.3
    lay::wire metal3 0.3 16.36 0.95 16.36 20
    lay::wire metal3 0.3 16.36 20 21.275 20
    lay::wire metal3 0.3 21.275 20 21.275 39.3

    # VSS left: to the resistor's upper head, which is tied to the rings
    tcap::pad VSS 0.3 13.13
    lay::stack 2 4 0.3 13.13
    lay::track 13.13 0.3 9.61
    # VSS right: a Metal5 tab of the bottom plate
    tcap::pad VSS 42.25 30
    lay::rect metal5 41.8 29.65 42.45 30.35
    lay::via 4 42.25 30

    # VDD has no device here; its pads are joined across the cell
    foreach x {0.3 42.25} {
        tcap::pad VDD $x 34
        lay::stack 2 4 $x 34
    }
    lay::track 34 0.3 42.25
}
