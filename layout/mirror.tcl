namespace eval mirror {
    variable shapes {}
}

# Metal2 and Metal3 are recorded with their net, so that a short or a
# tight space between two nets stops the drawing before extraction.
proc mirror::paint {layer net x1 y1 x2 y2} {
    variable shapes
    lay::rect $layer $x1 $y1 $x2 $y2
    if {$layer in {metal2 metal3}} {
        lappend shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
            [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
    }
}

proc mirror::wire {layer net w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    paint $layer $net [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

proc mirror::via {n net x y} {
    lay::via $n $x $y
    set lower [lindex {{} metal1 metal2 metal3 metal4} $n]
    set upper [lindex {{} metal2 metal3 metal4 metal5} $n]
    foreach layer [list $lower $upper] {
        paint $layer $net [expr {$x - 0.145}] [expr {$y - 0.105}] [expr {$x + 0.145}] [expr {$y + 0.105}]
    }
}

# via1 under via2, Metal2 drawn up to its minimum area
proc mirror::via12 {net x y} {
    via 1 $net $x $y
    via 2 $net $x $y
    paint metal2 $net [expr {$x - 0.15}] [expr {$y - 0.105}] [expr {$x + 0.15}] [expr {$y + 0.45}]
}

proc mirror::track {net y x1 x2} {
    wire metal2 $net 0.3 $x1 $y $x2 $y
}

# metal3 down or up to a track
proc mirror::drop {net x y1 y2} {
    wire metal3 $net 0.2 $x $y1 $x $y2
    via 2 $net $x $y2
}

# first clear offset for a metal3 riser
proc mirror::clear_x {net x y1 y2 offsets} {
    variable shapes
    foreach dx $offsets {
        set xa [expr {$x + $dx - 0.15 - 0.25}]
        set xb [expr {$x + $dx + 0.15 + 0.25}]
        set ya [expr {min($y1, $y2) - 0.4}]
        set yb [expr {max($y1, $y2) + 0.4}]
        set ok 1
        foreach s $shapes {
            lassign $s layer other sx1 sy1 sx2 sy2
            if {$layer ne "metal3" || $other eq $net} continue
            if {$sx1 < $xb && $sx2 > $xa && $sy1 < $yb && $sy2 > $ya} {
                set ok 0
                break
            }
        }
        if {$ok} {
            return $dx
        }
    }
    error "no clear riser for $net at $x"
}

# gate pad up to a track, moved sideways in metal1 past other nets' drops
proc mirror::rise {net gx gy y {offsets {0 0.5 -0.5 1.0 -1.0 1.3 -1.3}}} {
    set dx [clear_x $net $gx $gy $y $offsets]
    set x [expr {$gx + $dx}]
    if {$dx != 0} {
        lay::wire metal1 0.3 $gx $gy $x $gy
    }
    via12 $net $x $gy
    wire metal3 $net 0.2 $x $gy $x $y
    via 2 $net $x $y
    return $x
}

# Kit MOS generator with guard ring as in lay::mos, each strip wired on
# its own: {tie NET Y} runs Metal2 down to the body's track at Y with a via
# on the ring, {drop NET Y} runs Metal3 down to a track at Y, {none} leaves
# the strip as drawn. Abutted units share ring sides without joining buses.
proc mirror::unit {name type w l nf x0 y0 strips} {
    set p [expr {$l + $lay::pitch_extra}]
    lassign [lay::generate $name $type $w $l $nf $x0 $y0] x1 y1
    set yv [expr {$y0 + 0.66 + min(0.105, ($w - 0.14) / 2.0)}]
    # The lone bottom bar of a short single finger and a 0.3 um strip hold
    # less than the Metal1 area (M1.d). The bar is drawn out towards the
    # ring sides, the first strip's pad towards the left side, and the
    # second strip, always a tie here, is joined to the right side.
    if {$nf == 1 && $l < 0.5} {
        lay::rect metal1 [expr {$x0 + 0.26}] [expr {$y0 + 0.29}] [expr {$x1 - 0.26}] [expr {$y0 + 0.45}]
    }
    if {$w < 0.4} {
        lay::rect metal1 [expr {$x0 + 0.26}] [expr {$yv - 0.11}] [expr {$x0 + 0.695}] [expr {$yv + 0.11}]
        lay::rect metal1 [expr {$x0 + 0.875}] [expr {$yv - 0.105}] [expr {$x1 + 0.08}] [expr {$yv + 0.105}]
    }
    set xs {}
    set tied 0
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$x0 + 0.51 + $k * $p}]
        lappend xs $x
        set spec [lindex $strips $k]
        switch [lindex $spec 0] {
            tie {
                lassign $spec - net y
                via 1 $net $x $yv
                wire metal2 $net 0.2 $x $y $x $yv
                via 1 $net $x [expr {$y0 - 0.025}]
                set tied 1
            }
            drop {
                lassign $spec - net y
                via12 $net $x $yv
                drop $net $x $yv $y
            }
        }
    }
    if {$tied} {
        lay::rect metal1 [expr {$x0 - 0.08}] [expr {$y0 - 0.13}] [expr {$x1 + 0.08}] [expr {$y0 + 0.08}]
    }
    set gx [expr {($x0 + $x1) / 2.0}]
    set gy [expr {$y1 + 0.45}]
    lay::rect metal1 [expr {$gx - 0.15}] [expr {$y1 - 0.45}] [expr {$gx + 0.15}] [expr {$gy + 0.15}]
    return [dict create xs $xs yv $yv gate [list $gx $gy] ring [list $x0 $y0 $x1 $y1]]
}

# dummy gate to the outer ring side
proc mirror::gate_to_ring {unit side} {
    lassign [dict get $unit gate] gx gy
    lassign [dict get $unit ring] x0 y0 x1 y1
    set x [expr {$side eq "left" ? $x0 : $x1}]
    lay::wire metal1 0.3 $gx $gy $x $gy
    lay::rect metal1 [expr {$x - 0.08}] [expr {$y1 - 0.6}] [expr {$x + 0.08}] [expr {$gy + 0.15}]
}

# diode connection, strip to gate bar
proc mirror::strip_to_gate {unit k} {
    set x [lindex [dict get $unit xs] $k]
    set y1 [lindex [dict get $unit ring] 3]
    lay::rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.73}] [expr {$x + 0.30}] [expr {$y1 - 0.30}]
}

# metal4 pin pad over a stack from metal2 or metal3
proc mirror::pin {net from x y} {
    if {$from == 2} {
        via 2 $net $x $y
        paint metal3 $net [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]
    }
    via 3 $net $x $y
    lay::rect metal4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    lay::label metal4 $x $y $net
}

# shapes of different nets closer than the rule
proc mirror::check {{space 0.21}} {
    variable shapes
    set n [llength $shapes]
    set found 0
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] la na ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] lb nb bx1 by1 bx2 by2
            if {$la ne $lb || $na eq $nb} continue
            if {$ax1 < $bx2 + $space && $bx1 < $ax2 + $space && $ay1 < $by2 + $space && $by1 < $ay2 + $space} {
                puts "mirror: $la $na {$ax1 $ay1 $ax2 $ay2} near $nb {$bx1 $by1 $bx2 $by2}"
                incr found
            }
        }
    }
    return $found
}

proc draw_mirror {} {
    set mirror::shapes {}
    load mirror
    set sides {A R B}

    # trunk columns
    set xc 34.5
    set trunk_left {VSS 2.0 VDD 2.9 PB 3.7 ENI 4.4 GAIN_A 5.1 X_R 5.8 X_A 6.5}
    set trunk {}
    foreach {net x} $trunk_left {
        dict set trunk L$net $x
        dict set trunk R$net [expr {2 * $xc - $x}]
    }
    # right side: GAIN_B, GAIN_R, X_B in place of GAIN_A, X_R, X_A
    foreach {left right} {GAIN_A GAIN_B X_R GAIN_R X_A X_B} {
        dict set trunk R$right [dict get $trunk R$left]
        dict unset trunk R$left
    }
    set xr [expr {2 * $xc}]
    set pins {}

    # row heights
    set y_pad 0.3
    set y_pb 1.5
    set y_shield 2.2
    set y0c 4.15
    set y1c [expr {$y0c + 9.18}]
    set gyc [expr {$y1c + 0.45}]
    set y0g [expr {$gyc + 3.76 + 0.2}]
    set y1g [expr {$y0g + 9.18}]
    set gyg [expr {$y1g + 0.45}]
    set y0m [expr {$gyg + 3.16 + 0.2}]
    set y1m [expr {$y0m + 9.18}]
    set gym [expr {$y1m + 0.45}]
    set y0n [expr {$gym + 7.36 + 0.2}]
    set ycap [expr {$y0n + 12.0}]

    # channel tracks
    set ch_gc [dict create VDD [expr {$y0g - 0.55}] GAIN_A [expr {$y0g - 1.15}] \
        GAIN_R [expr {$y0g - 1.75}] GAIN_B [expr {$y0g - 2.35}] X_R [expr {$y0g - 2.95}]]
    set ch_mg [dict create VDD [expr {$y0m - 0.55}] X_A [expr {$y0m - 1.15}] \
        X_R [expr {$y0m - 1.75}] X_B [expr {$y0m - 2.35}]]
    set ch_nm {}
    set k 1
    foreach net {VDD VSS NB TAIL_A TAIL_R TAIL_B GAIN_A GAIN_R GAIN_B PB ENI} {
        dict set ch_nm $net [expr {$y0n + 0.05 - 0.6 * $k}]
        incr k
    }
    set ch_top {}
    set k 0
    foreach net {NB ENI ENIB PB VSS} {
        dict set ch_top $net [expr {$y0n + 6.5 + 0.6 * $k}]
        incr k
    }

    # Cascodes: A left, ref in the middle, B right. Each n-well is on its
    # own X, so the wells are kept more than 1.8 um apart (NW.b1).
    set wc 8.06
    set gap 4.0
    set casc {}
    set xcasc [dict create A [expr {$xc - 1.5 * $wc - $gap}] R [expr {$xc - 0.5 * $wc}] \
        B [expr {$xc + 0.5 * $wc + $gap}]]
    foreach s $sides {
        dict set casc $s [lay::mos xcasc_$s pmos 64 0.5 8 [dict get $xcasc $s] $y0c 1]
    }
    set y_sbus [expr {$y0c - 0.55}]
    set y_dbus [expr {$y0c - 1.25}]

    # Gain stages in 12 units of w=8 l=1 nf=2, the ref in the middle and A
    # and B each symmetric about it, so that the three share one centroid.
    set order {D A B A B R R R R B A B A D}
    set wu [expr {2 * 1.38 + 1.02}]
    set x0g [expr {$xc - 7 * $wu}]
    set i 0
    set gain_x {}
    foreach s $order {
        set x0 [expr {$x0g + $i * $wu}]
        set vdd [list tie VDD [dict get $ch_gc VDD]]
        if {$s eq "D"} {
            set u [mirror::unit xgain_d$i pmos 8 1 2 $x0 $y0g [list $vdd $vdd $vdd]]
            mirror::gate_to_ring $u [expr {$i == 0 ? "left" : "right"}]
        } else {
            set u [mirror::unit xgain_$s$i pmos 8 1 2 $x0 $y0g \
                [list $vdd [list drop GAIN_$s [dict get $ch_gc GAIN_$s]] $vdd]]
            dict lappend gain_x $s $u
        }
        incr i
    }
    set x1g [expr {$x0g + 14 * $wu}]

    # Main devices as one device of 12 fingers (w=8 l=1), two fingers to a
    # drain strip in the order A B R R B A, so that the sides share one
    # centroid; one-finger dummies at both ends.
    set x0m [expr {$xc - 6 * 1.38 - 0.51 - 2.4}]
    set vdd [list tie VDD [dict get $ch_mg VDD]]
    set dl [mirror::unit xmain_dl pmos 8 1 1 $x0m $y0m [list $vdd $vdd]]
    mirror::gate_to_ring $dl left
    set strips {}
    set pairs {A B R R B A}
    for {set k 0} {$k <= 12} {incr k} {
        if {$k % 2 == 0} {
            lappend strips $vdd
        } else {
            set s [lindex $pairs [expr {$k / 2}]]
            lappend strips [list drop X_$s [dict get $ch_mg X_$s]]
        }
    }
    set main [mirror::unit xmain pmos 8 1 12 [expr {$x0m + 2.4}] $y0m $strips]
    set dr [mirror::unit xmain_dr pmos 8 1 1 [expr {$x0m + 2.4 + 17.58}] $y0m [list $vdd $vdd]]
    mirror::gate_to_ring $dr right
    set x1m [expr {$x0m + 2.4 + 17.58 + 2.4}]
    lassign [dict get $main gate] gx gy
    mirror::rise PB $gx $gy [dict get $ch_nm PB]

    # X pull-ups
    set xmu [dict create A [expr {$x0m - 5.66}] R [expr {$x0m - 3.33}] B [expr {$x1m + 1.8}]]
    foreach s $sides {
        set u [mirror::unit xmainup_$s pmos 0.3 0.13 1 [dict get $xmu $s] $y0m \
            [list [list drop X_$s [dict get $ch_mg X_$s]] $vdd]]
        lassign [dict get $u gate] gx gy
        mirror::rise ENI $gx $gy [dict get $ch_nm ENI]
    }

    # gain gates, after the main drains so that the risers clear them
    foreach s $sides {
        foreach u [dict get $gain_x $s] {
            lassign [dict get $u gate] gx gy
            mirror::rise X_$s $gx $gy [dict get $ch_mg X_$s]
        }
    }

    # cascode gates
    foreach s $sides {
        lassign [dict get [dict get $casc $s] gate] gx gy
        mirror::rise GAIN_$s $gx $gy [dict get $ch_gc GAIN_$s]
    }

    # The sinks and the two halves of the bias diode form one matched row
    # (A, diode, ref, diode, B), with the switches beside it.
    set vss [list tie VSS [dict get $ch_nm VSS]]
    set pvdd [list tie VDD [dict get $ch_nm VDD]]
    set wn 5.78
    set wd 3.4
    set ws 1.53
    set row {
        pmos xtailup_A 0.3 0.13 TAIL_A ENI
        pmos xgainup_A 0.5 0.13 GAIN_A ENI
        pmos xpbup 1 0.13 PB ENI
        pmos xbias 1 1 NB PB
        gap
        nmos xoff 0.5 0.13 NB ENIB
        nmos xcut_R 1 0.13 TAIL_R ENI
        nmos xcut_A 1 0.13 TAIL_A ENI
        sink A
        diode 1
        sink R
        diode 2
        sink B
        nmos xcut_B 1 0.13 TAIL_B ENI
        gap
        pmos xgainup_R 0.5 0.13 GAIN_R ENI
        pmos xtailup_R 0.3 0.13 TAIL_R ENI
        pmos xgainup_B 0.5 0.13 GAIN_B ENI
        pmos xtailup_B 0.3 0.13 TAIL_B ENI
    }
    # row width
    set width 0
    set last ""
    set items {}
    set rest $row
    while {[llength $rest]} {
        set kind [lindex $rest 0]
        switch $kind {
            pmos - nmos {
                set item [lrange $rest 0 5]
                set rest [lrange $rest 6 end]
                set wi [expr {[lindex $item 3] == 1 ? 2.4 : $ws}]
            }
            sink - diode {
                set item [lrange $rest 0 1]
                set rest [lrange $rest 2 end]
                set wi [expr {$kind eq "sink" ? $wn : $wd}]
            }
            gap {
                set item gap
                set rest [lrange $rest 1 end]
                set wi 1.5
            }
        }
        # Sinks and diode halves abut, their rings being of one height. PMOS
        # rings are 0.8 um apart, so that their n-wells merge (NW.b).
        if {$last ni {"" gap} && $kind ne "gap" && !($last in {sink diode} && $kind in {sink diode})} {
            set width [expr {$width + ($kind eq "pmos" ? 0.8 : 1.0)}]
        }
        lappend items [list $item $width $wi]
        set width [expr {$width + $wi}]
        set last $kind
    }
    set x0n [expr {$xc - $width / 2.0}]
    set nb_gates {}
    foreach it $items {
        lassign $it item off wi
        set x0 [expr {$x0n + $off}]
        switch [lindex $item 0] {
            pmos - nmos {
                lassign $item type name w l drain gate
                set body [expr {$type eq "pmos" ? $pvdd : $vss}]
                set u [mirror::unit $name $type $w $l 1 $x0 $y0n \
                    [list [list drop $drain [dict get $ch_nm $drain]] $body]]
                lassign [dict get $u gate] gx gy
                mirror::rise $gate $gx $gy [dict get $ch_top $gate]
            }
            sink {
                set s [lindex $item 1]
                set tail [list drop TAIL_$s [dict get $ch_nm TAIL_$s]]
                set u [mirror::unit xsink_$s nmos 4 2 2 $x0 $y0n \
                    [list $tail [list drop GAIN_$s [dict get $ch_nm GAIN_$s]] $tail]]
                lappend nb_gates $u
            }
            diode {
                set u [mirror::unit xdiode_[lindex $item 1] nmos 4 2 1 $x0 $y0n \
                    [list [list drop NB [dict get $ch_nm NB]] $vss]]
                mirror::strip_to_gate $u 0
                lappend nb_gates $u
            }
        }
    }
    set x1n [expr {$x0n + $width}]
    foreach u $nb_gates {
        lassign [dict get $u gate] gx gy
        mirror::rise NB $gx $gy [dict get $ch_top NB]
    }

    # compensation capacitors, top plate out past the bottom plate
    set wcap 15.2
    set capgap 3.0
    set x0cap [expr {$xc - 1.5 * $wcap - $capgap}]
    set ys [expr {$ycap - 1.4}]
    set cap_stub {}
    foreach s $sides k {0 1 2} corner {2.0 13.2 13.2} stub {0 -0.8 0} {
        set cx [expr {$x0cap + $k * ($wcap + $capgap)}]
        lay::box_um $cx $ycap $cx $ycap
        magic::gencell sg13g2::cap_cmim xcomp_$s w 14 l 14 wmax 40 lmax 40
        set sx [expr {$cx + $corner}]
        lay::rect metal6 [expr {$sx - 1.0}] [expr {$ys - 0.8}] [expr {$sx + 1.0}] [expr {$ycap + 2.5}]
        lay::rect via5 [expr {$sx - 0.45}] [expr {$ys - 0.45}] [expr {$sx + 0.45}] [expr {$ys + 0.45}]
        mirror::via 4 GAIN_$s $sx $ys
        lay::rect metal4 [expr {$sx - 0.3}] [expr {$ys - 0.3}] [expr {$sx + 0.3}] [expr {$ys + 0.3}]
        mirror::via 3 GAIN_$s $sx $ys
        set y [expr {$ys + $stub}]
        mirror::wire metal3 GAIN_$s 0.3 $sx $ys $sx $y
        mirror::paint metal3 GAIN_$s [expr {$sx - 0.15}] [expr {$y - 0.3}] [expr {$sx + 0.15}] [expr {$y + 0.3}]
        mirror::via 2 GAIN_$s $sx $y
        dict set cap_stub $s [list $sx $y]
        # The bottom plate reaches VSS through a Metal5 tab, because Via4 may
        # not touch the plate (MIM.i).
        set vx [expr {$cx + 7.6}]
        set vy [expr {$ycap - 0.6}]
        lay::rect metal5 [expr {$vx - 0.5}] [expr {$ycap - 1.1}] [expr {$vx + 0.5}] [expr {$ycap + 0.1}]
        mirror::via 4 VSS $vx $vy
        lay::rect metal4 [expr {$vx - 0.3}] [expr {$vy - 0.3}] [expr {$vx + 0.3}] [expr {$vy + 0.3}]
        mirror::via 3 VSS $vx $vy
        mirror::drop VSS $vx $vy [dict get $ch_top VSS]
    }
    lassign [dict get $cap_stub A] sx y
    mirror::track GAIN_A $y [dict get $trunk LGAIN_A] $sx
    foreach s {R B} {
        lassign [dict get $cap_stub $s] sx y
        mirror::track GAIN_$s $y $sx [dict get $trunk RGAIN_$s]
    }

    # cascode sources and outputs
    foreach s {A B} {
        lassign [dict get [dict get $casc $s] sbus] cx0 cx1 y
        if {$s eq "A"} {
            mirror::track X_A $y [dict get $trunk LX_A] $cx0
        } else {
            mirror::track X_B $y $cx1 [dict get $trunk RX_B]
        }
        lassign [dict get [dict get $casc $s] dbus] cx0 cx1 y
        set x [expr {($cx0 + $cx1) / 2.0}]
        mirror::wire metal3 OUT$s 0.3 $x $y $x $y_pad
        mirror::pin OUT$s 3 $x $y_pad
        dict set pins OUT$s [list [list [format %.3f $x] [format %.3f $y_pad]]]
    }
    # ref source through the gap between A and ref
    lassign [dict get [dict get $casc R] sbus] cx0 cx1 y
    set xg [expr {$cx0 - $gap / 2.0}]
    mirror::track X_R [dict get $ch_gc X_R] [dict get $trunk LX_R] $xg
    mirror::via 2 X_R $xg [dict get $ch_gc X_R]
    mirror::drop X_R $xg [dict get $ch_gc X_R] $y
    mirror::track X_R $y $xg $cx0
    # The ref drain is PB. A VSS line runs between the output drain buses
    # and the PB line below them.
    lassign [dict get [dict get $casc R] dbus] cx0 cx1 y
    mirror::drop PB $xc $y $y_pb
    mirror::track PB $y_pb [dict get $trunk LPB] [dict get $trunk RPB]
    mirror::track VSS $y_shield [dict get $trunk LVSS] [dict get $trunk RVSS]
    set xpb [expr {[dict get $xcasc A] - 1.5}]
    set pb_bottom {}
    foreach x [list $xpb [expr {2 * $xc - $xpb}]] {
        mirror::drop PB $x $y_pad $y_pb
        mirror::pin PB 3 $x $y_pad
        lappend pb_bottom [list [format %.3f $x] [format %.3f $y_pad]]
    }

    # tracks
    foreach net {VDD GAIN_A GAIN_R GAIN_B} {
        set y [dict get $ch_gc $net]
        switch $net {
            VDD {mirror::track VDD $y [dict get $trunk LVDD] [dict get $trunk RVDD]}
            GAIN_A {mirror::track GAIN_A $y [dict get $trunk LGAIN_A] [expr {$x1g - 0.5}]}
            default {mirror::track $net $y [expr {$x0g + 0.5}] [dict get $trunk R$net]}
        }
    }
    foreach net {VDD X_A X_R X_B} {
        set y [dict get $ch_mg $net]
        switch $net {
            VDD {mirror::track VDD $y [dict get $trunk LVDD] [dict get $trunk RVDD]}
            X_B {mirror::track X_B $y [expr {$x0g + 0.5}] [dict get $trunk RX_B]}
            default {mirror::track $net $y [dict get $trunk L$net] [expr {$x1g - 0.5}]}
        }
    }
    dict for {net y} $ch_nm {
        switch $net {
            VDD {
                mirror::track VDD $y [dict get $trunk LVDD] [expr {$x0n + 9.0}]
                mirror::track VDD $y [expr {$x1n - 9.2}] [dict get $trunk RVDD]
            }
            VSS - PB - ENI {mirror::track $net $y [dict get $trunk L$net] [dict get $trunk R$net]}
            GAIN_A {mirror::track GAIN_A $y [dict get $trunk LGAIN_A] [expr {$x1n - 0.5}]}
            GAIN_R - GAIN_B {mirror::track $net $y [expr {$x0n + 0.5}] [dict get $trunk R$net]}
            default {mirror::track $net $y [expr {$x0n + 0.5}] [expr {$x1n - 0.5}]}
        }
    }
    dict for {net y} $ch_top {
        switch $net {
            NB {mirror::track NB $y [expr {$x0n + 0.5}] [expr {$x1n - 0.5}]}
            PB {mirror::track PB $y [dict get $trunk LPB] [expr {$x0n + 9.0}]}
            ENIB {mirror::track ENIB $y 0.3 [expr {$xr - 0.3}]}
            default {mirror::track $net $y [dict get $trunk L$net] [dict get $trunk R$net]}
        }
    }

    # trunks
    set ylo [dict create VSS $y_shield VDD [dict get $ch_gc VDD] PB $y_pb ENI [expr {$y0g + 5.8}] \
        GAIN_A [dict get $ch_gc GAIN_A] GAIN_R [dict get $ch_gc GAIN_R] GAIN_B [dict get $ch_gc GAIN_B] \
        X_A $y_sbus X_R [dict get $ch_gc X_R] X_B $y_sbus]
    set yhi [dict create VSS [dict get $ch_top VSS] VDD [dict get $ch_nm VDD] PB [dict get $ch_nm PB] \
        ENI [dict get $ch_top ENI] GAIN_A [lindex [dict get $cap_stub A] 1] \
        GAIN_R [lindex [dict get $cap_stub R] 1] GAIN_B [lindex [dict get $cap_stub B] 1] \
        X_A [dict get $ch_mg X_A] X_R [dict get $ch_mg X_R] X_B [dict get $ch_mg X_B]]
    dict set yhi LPB [dict get $ch_top PB]
    # side pins
    set pin_y [dict create VSS [expr {$y0g + 1.0}] VDD [expr {$y0g + 2.6}] \
        PB [expr {$y0g + 4.2}] ENI [expr {$y0g + 5.8}]]
    dict for {key x} $trunk {
        set side [string index $key 0]
        set net [string range $key 1 end]
        set y1 [dict get $ylo $net]
        set y2 [expr {[dict exists $yhi $key] ? [dict get $yhi $key] : [dict get $yhi $net]}]
        set w [expr {$net in {VDD VSS} ? 0.5 : 0.3}]
        mirror::wire metal3 $net $w $x $y1 $x $y2
        # vias to the net's tracks
        foreach s $mirror::shapes {
            lassign $s layer other sx1 sy1 sx2 sy2
            if {$layer ne "metal2" || $other ne $net} continue
            set y [expr {($sy1 + $sy2) / 2.0}]
            if {$sx1 <= $x && $sx2 >= $x && $y >= $y1 - 0.01 && $y <= $y2 + 0.01 && $sy2 - $sy1 < 0.35} {
                lay::via 2 $x $y
            }
        }
        if {[dict exists $pin_y $net]} {
            set y [dict get $pin_y $net]
            set xe [expr {$side eq "L" ? 0.3 : $xr - 0.3}]
            mirror::track $net $y $x $xe
            lay::via 2 $x $y
            mirror::pin $net 2 $xe $y
            dict lappend pins $net [list [format %.3f $xe] [format %.3f $y]]
        }
    }
    foreach xe [list 0.3 [expr {$xr - 0.3}]] {
        mirror::pin ENIB 2 $xe [dict get $ch_top ENIB]
        dict lappend pins ENIB [list [format %.3f $xe] [format %.3f [dict get $ch_top ENIB]]]
    }
    dict set pins PB [concat $pb_bottom [dict get $pins PB]]

    if {[mirror::check]} {
        error "mirror: nets too close"
    }
    select top cell
    set bbox {}
    foreach v [box values] {
        lappend bbox [format %.3f $v]
    }
    return [dict create pins $pins bbox $bbox]
}
