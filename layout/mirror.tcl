namespace eval mirror {}

# One side's well on its X node: the cascode of 8 fingers and the gain
# device of 4 fingers with a dummy finger at each end, whose drain and
# source are both X. The gain device's strips 2 and 4 are FOLD. B is drawn
# mirrored, so that OUTA and OUTB leave at mirror-image places.
proc mirror::well {side xcasc xsense gain} {
    set t {tie}
    set o [list down 5.2]
    set f {up 16.4}
    lay::dev xcasc_$side pmos 8 0.5 8 $xcasc 6.0 [list $t $o $t $o $t $o $t $o $t] $gain
    lay::dev xsense_$side pmos 8 1 6 $xsense 6.0 [list $t $t $f $t $f $t $t] 18.2 1
}

# a comparator-side compensation or bypass capacitor, 20 um square, with
# its top plate taken down through a TopMetal1 tab to Metal4 at tab, and
# its bottom plate through a Metal5 tab at cx + 6 to a Metal2 track at
# bottom. Via4 keeps clear of the MIM (MIM.i), so both vias sit below it.
proc mirror::cap {name cx tab bottom} {
    set y 49.5
    set ys 48.1
    lay::box_um $cx $y $cx $y
    magic::gencell sg13g2::cap_cmim $name w 20 l 20 wmax 40 lmax 40
    lay::rect metal6 [expr {$tab - 1.0}] [expr {$ys - 0.8}] [expr {$tab + 1.0}] [expr {$y + 2.5}]
    lay::rect via5 [expr {$tab - 0.45}] [expr {$ys - 0.45}] [expr {$tab + 0.45}] [expr {$ys + 0.45}]
    lay::via 4 $tab $ys
    lay::rect metal4 [expr {$tab - 0.3}] [expr {$ys - 0.3}] [expr {$tab + 0.3}] [expr {$ys + 0.3}]
    set vx [expr {$cx + 6.0}]
    lay::rect metal5 [expr {$vx - 0.5}] [expr {$y - 1.1}] [expr {$vx + 0.5}] [expr {$y + 0.1}]
    lay::via 4 $vx 48.9
    lay::rect metal4 [expr {$vx - 0.3}] 48.6 [expr {$vx + 0.3}] 49.2
    lay::via 3 $vx 48.9
    lay::wire metal3 0.3 $vx 48.9 $vx $bottom
    lay::via 2 $vx $bottom
}

# a Metal4 riser from a track at y1 to a track at y2, or to a capacitor's
# tab where top is 0
proc mirror::riser {x y1 y2 {top 1}} {
    lay::stack 2 4 $x $y1
    lay::wire metal4 0.3 $x $y1 $x $y2
    if {$top} {
        lay::stack 2 4 $x $y2
    }
}

# Rows from the bottom: the cascode wells, the main and small PMOS devices,
# the NMOS devices, the capacitors. Metal2 tracks run in the channels
# between the rows, strips reach them on Metal3 and gates on Metal1, and
# Metal4 risers join a net's tracks in different channels.
#
# bottom channel    OUT and PB 5.2
# channel WM        FOLD 16.4, GAIN A and B 17.0, GAIN R 17.6, VBG 18.2,
#                   X A 18.8, X R 19.4, X B 20.0
# channel MN        PB 30.6, ENI 31.2, NB 31.8, local NMOS nets 32.4
# channel NC        FOLD 43.0, GAIN 43.6, NB 44.2, ENI 44.8, ENIB 45.4,
#                   VBG 46.0, VSS 46.6, VDD 47.2
proc draw_mirror {} {
    load mirror
    set t {tie}

    # cascode wells
    mirror::well A 14.46 22.52 17.0
    mirror::well R 35.32 43.38 17.6
    mirror::well B 65.48 56.18 17.0
    foreach x {18.49 69.51} name {OUTA OUTB} {
        lay::wire metal3 0.3 $x 5.2 $x 0.5
        lay::via 2 $x 5.2
        lay::pin $name 3 $x 0.5
    }
    lay::track 5.2 15.85 21.13
    lay::track 5.2 36.0 41.99
    lay::track 5.2 66.87 72.15
    # each well's ring up to its X track
    lay::wire metal1 0.3 14.46 14.9 14.46 18.8
    lay::via 1 14.46 18.8
    lay::wire metal1 0.3 35.32 14.9 35.32 19.4
    lay::via 1 35.32 19.4
    lay::wire metal1 0.3 73.54 14.9 73.54 20.0
    lay::via 1 73.54 20.0

    # main devices: one active area of 14 fingers, D A B R R B A D, two
    # fingers to each drain; the dummy fingers have VDD on both strips
    set main [list $t $t {down 18.8} $t {down 20.0} $t {down 19.4} $t {down 19.4} $t {down 20.0} $t {down 18.8} $t $t]
    lay::dev xmain pmos 8 1 14 33.83 20.6 $main 30.6 1

    # small PMOS devices left of the main row: bias and side A
    lay::dev xpbup pmos 1 0.13 1 2.6 20.6 {{up 30.6} tie} 31.2
    lay::dev xup pmos 0.3 0.13 1 4.93 20.6 {{down 18.2} tie} 31.2
    lay::dev xreplica pmos 1.5 1 1 7.26 20.6 {{down 18.2} tie} {}
    # diode: drain strip to the gate bar
    lay::rect metal1 7.64 22.55 8.07 22.98
    lay::dev xbias pmos 4 2 2 10.46 20.6 {tie {up 31.8} tie} 30.6
    lay::dev xload_A pmos 1 1 1 17.04 20.6 {{down 17.0} tie} 30.6
    lay::dev xfeed_A pmos 1 1 1 20.24 20.6 {{down 18.8} tie} 30.6
    lay::dev xgainup_A pmos 0.5 0.13 1 23.44 20.6 {{down 17.0} tie} 31.2
    lay::dev xmainup_A pmos 0.3 0.13 1 25.77 20.6 {{down 18.8} tie} 31.2

    # right of the main row: sides R and B
    lay::dev xload_R pmos 1 1 1 54.97 20.6 {{down 17.6} tie} 30.6
    lay::dev xfeed_R pmos 1 1 1 58.17 20.6 {{down 19.4} tie} 30.6
    lay::dev xgainup_R pmos 0.5 0.13 1 61.37 20.6 {{down 17.6} tie} 31.2
    lay::dev xmainup_R pmos 0.3 0.13 1 63.7 20.6 {{down 19.4} tie} 31.2
    lay::dev xload_B pmos 1 1 1 66.03 20.6 {{down 17.0} tie} 30.6
    lay::dev xfeed_B pmos 1 1 1 69.23 20.6 {{down 20.0} tie} 30.6
    lay::dev xgainup_B pmos 0.5 0.13 1 72.43 20.6 {{down 17.0} tie} 31.2
    lay::dev xmainup_B pmos 0.3 0.13 1 74.76 20.6 {{down 20.0} tie} 31.2

    # NMOS row: each side's fold, sink and cut, and the bias in the middle
    foreach side {A R B} x {16.0 33.0 73.5} {
        lay::dev xfold_$side nmos 4 0.5 1 $x 33.0 {{up 43.0} {down 32.4}} 43.0
        lay::dev xfoldl_$side nmos 1 1 1 [expr {$x + 2.9}] 33.0 {{down 32.4} tie} 43.0
        lay::dev xsink_$side nmos 4 0.5 1 [expr {$x + 6.3}] 33.0 {{up 43.6} {down 32.4}} 43.0
        lay::dev xsinkl_$side nmos 1 1 1 [expr {$x + 9.2}] 33.0 {{down 32.4} {down 32.4}} 43.0
        lay::dev xcut_$side nmos 1 0.13 1 [expr {$x + 12.6}] 33.0 {{down 32.4} tie} 44.8
        # FOLDL, SINKL and TAIL on one line, in three pieces
        lay::track 32.4 [expr {$x + 1.39}] [expr {$x + 3.41}]
        lay::track 32.4 [expr {$x + 7.69}] [expr {$x + 9.71}]
        lay::track 32.4 [expr {$x + 11.09}] [expr {$x + 13.11}]
    }
    lay::dev xdiode nmos 8 1 2 48.6 33.0 {{up 44.2} {down 32.4} {up 44.2}} 44.2
    lay::dev xdiodel nmos 4 4 1 53.38 33.0 {{down 32.4} tie} 44.2
    lay::dev xbsink nmos 8 1 2 59.78 33.0 {{up 46.0} {down 32.4} {up 46.0}} 44.2
    lay::dev xbsinkl nmos 4 4 1 64.56 33.0 {{down 32.4} tie} 44.2
    lay::dev xoff nmos 0.5 0.13 1 70.96 33.0 {{up 44.2} tie} 45.4
    lay::track 32.4 50.49 53.89
    lay::track 32.4 61.67 65.07

    # capacitors: A and R compensation, the VBG bypass, B compensation
    mirror::cap xcomp_A 0.5 19.7 46.6
    mirror::cap xcomp_R 22.7 38.6 46.6
    mirror::cap xbypass 44.9 64.0 47.2
    mirror::cap xcomp_B 67.1 79.0 46.6

    # channel WM
    lay::track 16.4 25.79 30.96
    lay::track 16.4 46.65 49.41
    lay::track 16.4 57.04 62.21
    lay::track 17.0 17.55 23.95
    lay::track 17.0 66.54 79.0
    lay::track 17.6 38.6 61.88
    lay::track 18.2 5.44 64.0
    lay::track 18.8 14.46 50.9
    lay::track 19.4 35.32 64.21
    lay::track 20.0 39.86 75.27

    # channel MN
    lay::track 30.6 0.3 70.43
    lay::track 31.2 0.9 75.525
    lay::track 31.8 13.35 32.0

    # channel NC
    lay::track 43.0 16.51 30.96
    lay::track 43.0 33.51 47.6
    lay::track 43.0 57.04 83.9
    lay::track 43.6 19.7 22.81
    lay::track 43.6 38.6 39.81
    lay::track 43.6 79.0 80.31
    lay::track 44.2 32.0 71.47
    lay::track 44.8 12.0 86.865
    lay::track 45.4 0.3 71.725
    lay::track 46.0 60.29 64.0
    lay::track 46.6 1.0 89.0
    lay::track 47.2 1.8 88.2

    # risers
    mirror::riser 36.0 5.2 30.6
    mirror::riser 30.96 16.4 43.0
    mirror::riser 47.6 16.4 43.0
    mirror::riser 57.04 16.4 43.0
    mirror::riser 19.7 17.0 48.1 0
    mirror::riser 38.6 17.6 48.1 0
    mirror::riser 79.0 17.0 48.1 0
    mirror::riser 64.0 18.2 48.1 0
    lay::stack 2 4 64.0 46.0
    lay::stack 2 4 19.7 43.6
    lay::stack 2 4 38.6 43.6
    lay::stack 2 4 79.0 43.6
    mirror::riser 32.0 31.8 44.2
    mirror::riser 12.0 31.2 44.8

    # supplies: the PMOS rings joined along the bottom of their row, the
    # NMOS rings likewise, and both taken to Metal3 at the sides
    lay::rect metal1 1.65 20.47 88.35 20.68
    lay::rect metal1 0.85 32.87 89.15 33.08
    foreach x {1.8 88.2} {
        lay::stack 1 3 $x 20.6
        lay::wire metal3 0.3 $x 20.6 $x 47.2
        lay::via 2 $x 47.2
        lay::pin VDD 3 $x 20.6
    }
    foreach x {1.0 89.0} {
        lay::stack 1 3 $x 33.0
        lay::wire metal3 0.3 $x 33.0 $x 46.6
        lay::via 2 $x 46.6
        lay::pin VSS 3 $x 33.0
    }

    # ports at the left edge
    lay::pin PB 2 0.3 30.6
    lay::pin ENI 2 0.9 31.2
    lay::pin ENIB 2 0.3 45.4
}
