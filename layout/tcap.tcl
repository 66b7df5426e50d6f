namespace eval tcap {
    # big capacitor, Metal5 plate lower-left
    variable cap_x 4.2
    variable cap_y 1.9
    variable cap_side 37.7
    # device rings
    variable ring_y 2.2
    # switch lines (Metal2) and the VSS line below them
    variable shield_y 6.45
    variable chg_y 7.1
    variable rst_y 8.1
}

proc tcap::um {value} {
    return [expr {round($value * 1000) / 1000.0}]
}

# a Metal4 pin pad with its label
proc tcap::pad {net x y} {
    lay::rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lay::label metal4 $x $y $net
    return [list [tcap::um $x] [tcap::um $y]]
}

# join a source bus (Metal2) on the right to a drain bus (Metal3) on the
# left, or the reverse, through a Metal2 jog and a via in the gap between
# two rings; x is the jog's centre
proc tcap::join_buses {x sbus_from dbus_to ys yd} {
    lay::wire metal2 0.3 $sbus_from $ys $x $ys
    lay::wire metal2 0.2 $x $ys $x $yd
    lay::via 2 $x $yd
    lay::wire metal3 0.3 $dbus_to $yd $x $yd
}

# The lower gate bar of a single finger is too small for Metal1's minimum
# area, so it is drawn out under the strips, 0.21 um from them and 0.18 um
# from the ring.
proc tcap::gate_bar {device} {
    lassign [dict get $device ring] x1 y1 x2
    lay::rect metal1 [expr {$x1 + 0.26}] [expr {$y1 + 0.29}] [expr {$x2 - 0.26}] [expr {$y1 + 0.45}]
}

# gate pad up to a switch line, through a via at the line
proc tcap::gate_to {gate y} {
    lassign $gate x gy
    lay::rect metal1 [expr {$x - 0.15}] $gy [expr {$x + 0.15}] [expr {$y + 0.105}]
    lay::via 1 $x $y
}

# The ramp capacitor is drawn over the switches, the dump resistor and the
# switch lines, so its VSS bottom plate screens them from the top plate.
# RAMP leaves the top plate through a TopMetal1 tab at the bottom edge,
# above the reset switch's drain and the RAMP pin.
proc draw_tcap {} {
    variable ::tcap::cap_x
    variable ::tcap::cap_y
    variable ::tcap::cap_side
    variable ::tcap::ring_y
    variable ::tcap::shield_y
    variable ::tcap::chg_y
    variable ::tcap::rst_y
    load tcap
    set cap_top [expr {$cap_y + $cap_side}]
    set cap_right [expr {$cap_x + $cap_side}]

    # capacitors
    lay::box_um $cap_x $cap_y $cap_x $cap_y
    magic::gencell sg13g2::cap_cmim xcap w 36.5 l 36.5 wmax 40 lmax 40
    # the supply compensation sits left of the big one, its bottom plate
    # (RST) next to the RST pin
    set push_y 8.5
    lay::box_um 0 $push_y 0 $push_y
    magic::gencell sg13g2::cap_cmim xpush w 2.4 l 2.4
    # both top plates are joined in TopMetal1, as wide as the small plate
    lay::rect metal6 2.6 [expr {$push_y + 0.8}] [expr {$cap_x + 1.0}] [expr {$push_y + 2.8}]

    # switches, left to right: dump stack, charge, reset
    set steer2 [lay::mos xsteer2 nmos 2 0.13 1 11.5 $ring_y 0]
    set steer1 [lay::mos xsteer1 nmos 2 0.13 1 14.33 $ring_y 0]
    set charge [lay::mos xcharge nmos 4 0.13 2 16.86 $ring_y 0]
    set reset [lay::mos xreset nmos 0.8 0.13 1 20.2 $ring_y 1]
    foreach device [list $steer2 $steer1 $reset] {
        tcap::gate_bar $device
    }
    set ys [lindex [dict get $steer1 sbus] 2]
    set yd [lindex [dict get $steer1 dbus] 2]

    # dump resistor, under the big capacitor left of the switches
    set res_x 8.8
    set res_y [expr {$ys - 0.75}]
    lay::box_um $res_x $res_y $res_x $res_y
    magic::gencell sg13g2::rppd xdump w 0.5 l 11 bar 0
    set res_low [list [expr {$res_x + 0.81}] $ys]
    set res_high [list [expr {$res_x + 0.81}] [expr {$res_y + 12.23}]]
    # upper head to the resistor's own ring
    lay::rect metal1 [expr {$res_x + 0.9}] [expr {$res_y + 12.085}] [expr {$res_x + 1.7}] [expr {$res_y + 12.375}]

    # rings joined in Metal1
    set rings [list [expr {$res_x + 1.62}] 11.5 \
        [dict get $steer2 right] [dict get $steer1 left] \
        [dict get $steer1 right] [dict get $charge left] \
        [dict get $charge right] [dict get $reset left]]
    foreach {x1 x2} $rings {
        lay::rect metal1 $x1 [expr {$ring_y + 0.65}] $x2 [expr {$ring_y + 0.95}]
    }

    # DUMP: dump stack's source to the resistor
    lay::wire metal2 0.3 [lindex $res_low 0] $ys 11.5 $ys
    # MID
    tcap::join_buses 13.68 [dict get $steer1 left] [dict get $steer2 right] $ys $yd
    # IOUT: the drain buses of the charge switch and the upper dump device
    # meet in the gap between them
    set iout_x [expr {([dict get $steer1 right] + [dict get $charge left]) / 2.0}]
    lay::wire metal3 0.3 [dict get $steer1 right] $yd [dict get $charge left] $yd
    # RAMP: charge switch source to reset drain
    tcap::join_buses 19.55 [dict get $charge right] [dict get $reset left] $ys $yd

    # RAMP tab: reset drain bus down to the pin, up through Metal5 and
    # TopVia1 to a TopMetal1 tab of the top plate; the Metal5 island is kept
    # 0.69 um below the bottom plate
    set ramp_x [expr {([dict get $reset left] + [dict get $reset right]) / 2.0}]
    lay::wire metal3 0.2 $ramp_x 0.3 $ramp_x $yd
    lay::stack 3 5 $ramp_x 0.3
    lay::rect metal5 [expr {$ramp_x - 0.31}] 0 [expr {$ramp_x + 0.31}] 1.21
    lay::rect via5 [expr {$ramp_x - 0.31}] 0.59 [expr {$ramp_x + 0.31}] 1.21
    lay::rect metal6 [expr {$ramp_x - 0.82}] 0.22 [expr {$ramp_x + 0.82}] [expr {$cap_y + 1.0}]

    # VSS: reset source bus to the bottom plate through a Metal5 tab below
    # it. Via4 keeps 0.81 um from the MIM (Magic's MIM.i), so every via
    # to a bottom plate sits on a tab outside the plate.
    set vss_x [expr {[dict get $reset right] + 0.77}]
    lay::wire metal2 0.3 [dict get $reset right] $ys [expr {$vss_x + 0.15}] $ys
    lay::rect metal5 [expr {$vss_x - 0.2}] 1.3 [expr {$vss_x + 0.2}] [expr {$cap_y + 0.1}]
    lay::stack 2 5 $vss_x 1.5
    # VSS line between the switch lines and the ramp devices
    lay::wire metal2 0.3 $vss_x $ys $vss_x $shield_y
    lay::wire metal2 0.3 [expr {[dict get $charge left] - 0.4}] $shield_y $vss_x $shield_y

    # switch lines
    lay::wire metal2 0.3 0.3 $chg_y [lindex [dict get $charge gate] 0] $chg_y
    lay::wire metal2 0.3 0.3 $rst_y [lindex [dict get $reset gate] 0] $rst_y
    tcap::gate_to [dict get $charge gate] $chg_y
    foreach device [list $steer2 $steer1 $reset] {
        tcap::gate_to [dict get $device gate] $rst_y
    }

    # pins
    set pins [dict create]
    dict lappend pins CHG [tcap::pad CHG 0.3 $chg_y]
    lay::stack 2 4 0.3 $chg_y
    dict lappend pins RST [tcap::pad RST 0.3 $rst_y]
    lay::stack 2 5 0.3 $rst_y
    # Metal5 tab of the compensation plate down onto the RST pad
    lay::rect metal5 0 [expr {$rst_y - 0.3}] 0.6 [expr {$push_y + 0.1}]

    dict lappend pins RAMP [tcap::pad RAMP $ramp_x 0.3]

    set iout_top [expr {$cap_top - 0.3}]
    set mid_x [expr {($cap_right + 0.65) / 2.0}]
    dict lappend pins IOUT [tcap::pad IOUT $mid_x $iout_top]
    lay::via 3 $mid_x $iout_top
    lay::wire metal3 0.3 $iout_x $yd $iout_x 20
    lay::wire metal3 0.3 $iout_x 20 $mid_x 20
    lay::wire metal3 0.3 $mid_x 20 $mid_x $iout_top

    # VSS left: to the resistor's upper head, which is tied to the rings
    set vss_left_y [lindex $res_high 1]
    dict lappend pins VSS [tcap::pad VSS 0.3 $vss_left_y]
    lay::stack 2 4 0.3 $vss_left_y
    lay::wire metal2 0.3 0.3 $vss_left_y [lindex $res_high 0] $vss_left_y
    # VSS right: a Metal5 tab of the bottom plate
    set right_x [expr {$cap_right + 0.35}]
    dict lappend pins VSS [tcap::pad VSS $right_x 30]
    lay::rect metal5 [expr {$cap_right - 0.1}] 29.65 [expr {$right_x + 0.2}] 30.35
    lay::via 4 $right_x 30

    # VDD has no device here; its pads are joined across the cell
    foreach x [list 0.3 $right_x] {
        dict lappend pins VDD [tcap::pad VDD $x 34]
        lay::stack 2 4 $x 34
    }
    lay::wire metal2 0.3 0.3 34 $right_x 34

    select top cell
    set bbox [list 0 0 [tcap::um [expr {$right_x + 0.3}]] [tcap::um $cap_top]]
    return [dict create pins $pins bbox $bbox]
}
