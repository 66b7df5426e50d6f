# Drawing procedures shared by the core's layout scripts (Magic batch mode,
# ihp-sg13g2 technology). Every length is in um.
#
# A MOS device comes from the kit's generator with a guard ring that has no
# contacts on its top side (gtc 0, full_metal 0) and gate bars at the top
# and bottom (conn_gates 1), so the gate leaves through the top in Metal1.
# Each source and drain strip has one via near its lower end: sources run
# down in Metal2 to a bus under the ring, drains in Metal3 to a bus below
# that. A source tied to the body gets a via on the ring's bottom side.
#
# Geometry of a generated device (gbc 1, gtc 0, topc 1, botc 1), from the
# ring's lower-left centre line (x0, y0), for w per finger, gate length l
# and nf fingers, as measured on the generator's output:
#   strip k (0..nf) centre   x0 + 0.51 + k (l + 0.38), Metal1 0.26 wide,
#                            from y0 + 0.66 to y0 + w + 0.52;
#                            even k is the generator's D, odd k its S
#   gate bars (Metal1)       y0 + 0.29 to 0.45, y0 + w + 0.73 to w + 0.89
#   ring centre lines        x0 and x0 + nf (l + 0.38) + 1.02,
#                            y0 and y0 + w + 1.18; Metal1 0.16 wide on the
#                            left, right and bottom sides, none on the top
#   n-well of a PMOS         0.46 beyond the ring's centre lines

namespace eval lay {
    variable pitch_extra 0.38
    # buses under a device: sources on Metal2, then drains on Metal3
    variable sbus_gap 0.55
    variable dbus_gap 1.25
    variable bus_w 0.30
}

proc lay::box_um {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
}

proc lay::rect {layer x1 y1 x2 y2} {
    lay::box_um [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

# a wire of width w from (x1, y1) to (x2, y2), horizontal or vertical,
# extended by half its width at both ends
proc lay::wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    lay::rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# one via between metal n and metal n+1 (n = 1..4) centred on (x, y): a
# 0.19 um cut (Magic draws the contact 0.2 um with its surround) with pads
# 0.29 um wide in x and 0.21 um high on both metals (0.05 um of end
# enclosure in x, 0.01 um in y), small enough to sit on a 0.16 um strip
# between two gate bars
proc lay::via {n x y} {
    set layers {{} {metal1 metal2 via1} {metal2 metal3 via2} {metal3 metal4 via3} {metal4 metal5 via4}}
    lassign [lindex $layers $n] lower upper cut
    lay::rect $lower [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    lay::rect $upper [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    lay::rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# vias from metal a up to metal b at (x, y); the metals between the cuts
# get a 0.39 um square so that they meet the minimum area (0.144 um2)
proc lay::stack {a b x y} {
    set names {{} metal1 metal2 metal3 metal4 metal5}
    for {set n $a} {$n < $b} {incr n} {
        lay::via $n $x $y
        if {$n > $a} {
            lay::rect [lindex $names $n] [expr {$x - 0.195}] [expr {$y - 0.195}] [expr {$x + 0.195}] [expr {$y + 0.195}]
        }
    }
}

proc lay::label {layer x y text} {
    lay::box_um [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    magic::label $text c $layer
    port make
}

# the kit's generator with the ring and gate bars described above, w per
# finger; returns the ring's upper-right centre line {x1 y1}
proc lay::generate {name type w l nf x0 y0 {conn 1}} {
    variable pitch_extra
    lay::box_um $x0 $y0 $x0 $y0
    magic::gencell sg13g2::sg13_lv_$type $name w $w l $l nf $nf \
        viasrc 0 viadrn 0 viagate 0 guard 1 conn_gates $conn \
        gbc 1 gtc 0 topc 1 botc 1 full_metal 0
    return [list [expr {$x0 + $nf * ($l + $pitch_extra) + 1.02}] [expr {$y0 + $w + 1.18}]]
}

# A MOS device with its buses. type is nmos or pmos, W the total width, nf
# the fingers (w per finger is W/nf), (x0, y0) the lower-left centre line of
# its ring. Sources (odd strips) meet a Metal2 bus 0.55 below the ring,
# drains (even strips) a Metal3 bus 1.25 below it, both 0.3 wide and as long
# as the ring plus 0.15 at each end, and the gate pad (0.3 wide) is centred
# 0.45 above the ring's top. tie is 1 where the source is the body: each
# source strip then meets the ring's bottom side through a via.
proc lay::mos {name type W l nf x0 y0 {tie 1}} {
    variable pitch_extra
    variable sbus_gap
    variable dbus_gap
    variable bus_w
    set w [expr {double($W) / $nf}]
    set p [expr {$l + $pitch_extra}]
    lassign [lay::generate $name $type $w $l $nf $x0 $y0] x1 y1
    set ys [expr {$y0 - $sbus_gap}]
    set yd [expr {$y0 - $dbus_gap}]
    # the via sits at the strip's lower end, or in its middle on a short strip
    set yv [expr {$y0 + 0.66 + min(0.105, ($w - 0.14) / 2.0)}]
    if {$tie} {
        # the ring's bottom side, widened outwards to hold a via
        lay::rect metal1 [expr {$x0 - 0.08}] [expr {$y0 - 0.13}] [expr {$x1 + 0.08}] [expr {$y0 + 0.08}]
    }
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + 0.51 + $k * $p}]
        lay::via 1 $x $yv
        if {$k % 2} {
            lay::wire metal2 0.2 $x $ys $x $yv
            if {$tie} {
                lay::via 1 $x [expr {$y0 - 0.025}]
            }
        } else {
            lay::via 2 $x $yv
            # the Metal2 between the two vias is drawn up the strip to meet
            # the minimum Metal2 area, 0.144 um2
            lay::rect metal2 [expr {$x - 0.145}] [expr {$yv - 0.105}] [expr {$x + 0.145}] [expr {$yv + 0.40}]
            lay::wire metal3 0.2 $x $yd $x $yv
        }
    }
    lay::rect metal2 [expr {$x0 - 0.15}] [expr {$ys - $bus_w / 2}] [expr {$x1 + 0.15}] [expr {$ys + $bus_w / 2}]
    lay::rect metal3 [expr {$x0 - 0.15}] [expr {$yd - $bus_w / 2}] [expr {$x1 + 0.15}] [expr {$yd + $bus_w / 2}]
    # the gate bar rises through the top of the ring, which has no contacts
    set gx [expr {($x0 + $x1) / 2.0}]
    lay::rect metal1 [expr {$gx - 0.15}] [expr {$y0 + $w + 0.73}] [expr {$gx + 0.15}] [expr {$y1 + 0.6}]
}

# A MOS device wired strip by strip, for rows whose strips belong to several
# nets. strips holds one entry a strip, left to right:
#   tie      Metal2 down to a via on the ring's bottom side (the body)
#   down Y   Metal3 down from the strip's lower end to a Metal2 track at Y
#   up Y     Metal3 up from the strip's upper end to a Metal2 track at Y
#   -        nothing
# gate is the y of the Metal2 track that the gate pad rises to, or {} for
# none. With ends 1 the outer finger at each end is a dummy: the upper gate
# bar joins the inner fingers alone, and each dummy's gate pad is joined to
# its outer strip, which the strips list ties to the same net as its inner
# one, so that the dummy is shorted. A short one-finger gate bar and a 0.3 um strip hold less than the
# Metal1 area (M1.d): the bar is drawn out towards the ring sides, the first
# strip's pad towards the left side, and the second strip, always the body
# there, is joined to the right side.
proc lay::dev {name type w l nf x0 y0 strips gate {ends 0}} {
    variable pitch_extra
    set p [expr {$l + $pitch_extra}]
    lassign [lay::generate $name $type $w $l $nf $x0 $y0 [expr {!$ends}]] x1 y1
    if {$ends} {
        set yb [expr {$y0 + $w + 0.73}]
        lay::rect metal1 [expr {$x0 + 0.72 + $p}] $yb [expr {$x0 + 0.30 + ($nf - 1) * $p}] [expr {$yb + 0.16}]
        set xs [expr {$x0 + 0.51 + $nf * $p}]
        lay::rect metal1 [expr {$x0 + 0.38}] [expr {$yb - 0.28}] [expr {$x0 + 0.92}] [expr {$yb + 0.16}]
        lay::rect metal1 [expr {$xs - 0.41}] [expr {$yb - 0.28}] [expr {$xs + 0.13}] [expr {$yb + 0.16}]
    }
    set yv [expr {$y0 + 0.66 + min(0.105, ($w - 0.14) / 2.0)}]
    set yt [expr {$y0 + $w + 0.415}]
    if {$nf == 1 && $l < 0.5} {
        lay::rect metal1 [expr {$x0 + 0.26}] [expr {$y0 + 0.29}] [expr {$x1 - 0.26}] [expr {$y0 + 0.45}]
    }
    if {$w < 0.4} {
        lay::rect metal1 [expr {$x0 + 0.26}] [expr {$yv - 0.11}] [expr {$x0 + 0.695}] [expr {$yv + 0.11}]
        lay::rect metal1 [expr {$x0 + 0.875}] [expr {$yv - 0.105}] [expr {$x1 + 0.08}] [expr {$yv + 0.105}]
    }
    set tied 0
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + 0.51 + $k * $p}]
        set spec [lindex $strips $k]
        switch -- [lindex $spec 0] {
            tie {
                lay::via 1 $x $yv
                lay::wire metal2 0.2 $x [expr {$y0 - 0.025}] $x $yv
                lay::via 1 $x [expr {$y0 - 0.025}]
                set tied 1
            }
            down {
                lay::via 1 $x $yv
                lay::via 2 $x $yv
                lay::rect metal2 [expr {$x - 0.145}] [expr {$yv - 0.105}] [expr {$x + 0.145}] [expr {$yv + 0.40}]
                lay::wire metal3 0.2 $x [lindex $spec 1] $x $yv
                lay::via 2 $x [lindex $spec 1]
            }
            up {
                lay::via 1 $x $yt
                lay::via 2 $x $yt
                lay::rect metal2 [expr {$x - 0.145}] [expr {$yt - 0.40}] [expr {$x + 0.145}] [expr {$yt + 0.105}]
                lay::wire metal3 0.2 $x $yt $x [lindex $spec 1]
                lay::via 2 $x [lindex $spec 1]
            }
        }
    }
    if {$tied} {
        lay::rect metal1 [expr {$x0 - 0.08}] [expr {$y0 - 0.13}] [expr {$x1 + 0.08}] [expr {$y0 + 0.08}]
    }
    if {$gate ne ""} {
        set gx [expr {($x0 + $x1) / 2.0}]
        lay::rect metal1 [expr {$gx - 0.15}] [expr {$y1 - 0.45}] [expr {$gx + 0.15}] [expr {$gate + 0.105}]
        lay::via 1 $gx $gate
    }
}

# a Metal2 track
proc lay::track {y x1 x2} {
    lay::wire metal2 0.3 $x1 $y $x2 $y
}

# a labelled Metal4 pad over a stack from metal n
proc lay::pin {name n x y} {
    if {$n < 4} {
        lay::stack $n 4 $x $y
    }
    lay::rect metal4 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    lay::label metal4 $x $y $name
}
