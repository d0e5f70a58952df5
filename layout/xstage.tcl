# xstage layout

# Run from the project root with Magic's -rcfile of the kit; every file goes under build/layout.
# Both rows run dummy, M3, M3, replica, M3, M3, dummy, so the replica sits at the centre. The
# NMOS row is in an isolated p-well over deep n-well and the PMOS row in the n-well round it, all
# on x, because the bodies of the X stage sit on x and no vdd well may face x.

set out build/layout
file mkdir $out
cd $out

cellname rename (UNNAMED) xstage
snap internal

# Paint a rectangle given in um
proc rect {layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# A tap ring: diffusion, licon, li, mcon and metal1 on each side of width w, outer edge x0 y0 x1 y1
proc ring {tap cont x0 y0 x1 y1 w} {
    set h [expr {($w - 0.17) / 2.0}]
    foreach {a b c d} [list $x0 $y0 $x1 [expr {$y0 + $w}] \
                            $x0 [expr {$y1 - $w}] $x1 $y1 \
                            $x0 $y0 [expr {$x0 + $w}] $y1 \
                            [expr {$x1 - $w}] $y0 $x1 $y1] {
        foreach layer [list $tap li m1] {rect $layer $a $b $c $d}
        rect $cont [expr {$a + $h}] [expr {$b + $h}] [expr {$c - $h}] [expr {$d - $h}]
        rect mcon [expr {$a + $h}] [expr {$b + $h}] [expr {$c - $h}] [expr {$d - $h}]
    }
}

# Via1 from a metal1 strip centred at xc to the metal2 strap from y0 to y1, with the metal1
# widened round it
proc via1 {xc y0 y1} {
    rect m1 [expr {$xc - 0.18}] [expr {$y0 + 0.06}] [expr {$xc + 0.18}] [expr {$y1 - 0.06}]
    rect via1 [expr {$xc - 0.13}] [expr {$y0 + 0.06}] [expr {$xc + 0.13}] [expr {$y1 - 0.06}]
}

# Port label on a metal area
proc pin {name layer x0 y0 x1 y1 index} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make $index
}

# Device geometry of the kit's generator (guard 0, topc 1, botc 1, l 0.5), in um, read from the
# cells it draws: finger pitch (l + 0.29), centre of the first source/drain strip from the
# diffusion's left edge (its metal1 is 0.23 wide), metal1 of the gate contact pads beyond the
# diffusion's top and bottom edges (near and far side), and the cell's lower left corner from the
# diffusion's (the PMOS cell holds the generator's n-well).
set pitch 0.79
set strip0 0.145
set pad(n) {0.16 0.39}
set pad(p) {0.205 0.435}
set corner(n) {0.0 0.44}
set corner(p) {0.18 0.5}
set model(n) sky130_fd_pr__nfet_01v8_lvt
set model(p) sky130_fd_pr__pfet_01v8_lvt

# Finger widths with the gate resistance of one finger contacted at both ends (R/12 of poly at
# about 48 ohm/sq)
set fingerw(n) 16.5   ;# 33 squares, about 130 ohm a finger (530 ohm when contacted at one end)
set fingerw(p) 31.5   ;# 63 squares, about 250 ohm a finger (1.0 kohm when contacted at one end)

# Row order: a tag for each place and its kind (a = a device on the first drain net, r = the
# replica, d = a dummy)
set order {
    D0 d  A a  B a  R r  C a  E a  D1 d
}
set gap 0.5       ;# diffusion gap between devices, which keeps the poly pitch (2 x 0.79 um)
set x0 4.5        ;# left edge of the rows' diffusion
set top 60.3      ;# height of the cell
set right 33.0    ;# width of the cell
set gatex 1.0     ;# left edge of the metal2 that joins the two gate bars of a row

# Rows: kind, bottom of the diffusion, inner edge of the x ring that the dummy gates reach,
# device names (x stage, replica), drain nets, their metal2 straps (bottom and top of each), the
# metal2 strap of the sources, gate net, and the port numbers of gate and drains.
# Keep the f1 strap at 8.0 to 10.1 um over the right side of the x metal1, because the via of
# tests/faults/layout_xp.patch is drawn there.
set rows {
    n 4.9  22.4 {M3 M16} {f f1}   {5.2 7.3 8.0 10.1}    {12.1 14.2} p2 {3 5 6}
    p 25.3 57.7 {M4 M17} {dn dn1} {27.0 29.2 30.0 32.2} {40.0 42.2} n1 {4 7 8}
}

# Wells. One n-well on x: a ring over the edge of the deep n-well round the p-well window, and
# above it the PMOS row's well. The p-well window holds the NMOS row.
rect nwell 1.6 1.6 31.4 58.7
box values 3.1um 3.1um 29.9um 23.4um
erase nwell
paint pwell
rect dnwell 2.0 2.0 31.0 24.5

# Rings. vss: p+ substrate ring round the cell. x: n+ taps of the n-well as a ring round the cell
# with a bar between the rows, and the p+ ring of the p-well round the NMOS row.
ring psd psc 0 0 $right $top 0.6
ring nsd nsc 2.2 2.2 30.8 58.3 0.6
foreach layer {nsd li m1} {rect $layer 2.2 23.8 30.8 24.4}
rect nsc 2.415 24.015 30.585 24.185
rect mcon 2.415 24.015 30.585 24.185
ring psd psc 3.5 3.5 29.5 23.0 0.6
# metal1 of x: join the p+ ring of the p-well to the n+ ring round it
rect m1 2.2 2.2 30.8 4.1
rect m1 2.2 2.2 4.1 24.4
rect m1 28.9 2.2 30.8 24.4
rect m1 2.2 22.4 30.8 24.4

foreach {kind ybot xring names drains straps sources gate ports} $rows {
    set w $fingerw($kind)
    lassign $corner($kind) cx cy
    lassign $pad($kind) p0 p1
    set ytop [expr {$ybot + $w}]
    lassign $straps s0 s1 s2 s3
    lassign $sources src0 src1
    # metal1 gate bars over the contact pads, tall enough for a via1
    set g0 [expr {$ytop + $p0}]
    set g1 [expr {$ytop + $p1 + 0.21}]
    set b0 [expr {$ybot - $p1 - 0.21}]
    set b1 [expr {$ybot - $p0}]
    set x $x0
    set first ""
    set last ""
    set nm 0
    foreach {tag role} $order {
        set nf [expr {$role eq "d" ? 2 : 4}]
        if {$role eq "d"} {
            set name [lindex $names 0]_dummy_$tag
        } elseif {$role eq "r"} {
            set name [lindex $names 1]
        } else {
            set name [lindex $names 0]_$nm
            incr nm
        }
        set bx [expr {$x - $cx}]
        set by [expr {$ybot - $cy}]
        box values ${bx}um ${by}um ${bx}um ${by}um
        # Dummies get the same end contacts as the devices, so the poly at the row ends matches.
        magic::gencell sky130::$model($kind) $name w $w l 0.5 nf $nf guard 0 topc 1 botc 1
        # stop if the generator no longer draws the width assumed above
        select cell $name
        set drawn [expr {[magic::i2u [box width]] - 2 * $cx}]
        if {abs($drawn - ($nf * $pitch + 2 * $strip0)) > 0.001} {
            error "xstage: $name is $drawn um wide, not [expr {$nf * $pitch + 2 * $strip0}] um"
        }
        set gl [expr {$x + $strip0 + 0.395 - 0.23}]
        set gr [expr {$x + $strip0 + 0.395 + ($nf - 1) * $pitch + 0.23}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xc [expr {$x + $strip0 + $k * $pitch}]
            if {$role eq "d" || $k % 2 == 0} {
                # source (or dummy) strip to the x strap
                via1 $xc $src0 $src1
            } elseif {$role eq "r"} {
                via1 $xc $s2 $s3
            } else {
                via1 $xc $s0 $s1
            }
        }
        if {$role eq "d"} {
            # dummy gate up to the x ring
            rect m1 $gl $g0 $gr $xring
        } else {
            if {$first eq ""} {
                set first $gl
                set dleft [expr {$x + $strip0 - 0.2}]
            }
            set last $gr
            if {$role eq "r"} {set rleft [expr {$x + $strip0 - 0.2}]}
        }
        set x [expr {$x + $nf * $pitch + 2 * $strip0 + $gap}]
    }

    # gate bars, a via at the left end of each, and metal2 joining them to the gate pin
    foreach {y0 y1} [list $g0 $g1 $b0 $b1] {
        rect m1 $first $y0 $last $y1
        rect via1 [expr {$first + 0.1}] [expr {$y0 + 0.09}] [expr {$first + 0.36}] [expr {$y1 - 0.09}]
    }
    rect m2 0 [expr {$g0 + 0.04}] [expr {$first + 0.41}] [expr {$g1 - 0.04}]
    rect m2 $gatex [expr {$b0 + 0.04}] [expr {$first + 0.41}] [expr {$b1 - 0.04}]
    rect m2 $gatex [expr {$b0 + 0.04}] [expr {$gatex + 0.5}] [expr {$g1 - 0.04}]
    lassign $ports ig i0 i1
    pin $gate m2 0 [expr {$g0 + 0.04}] 0.5 [expr {$g1 - 0.04}] $ig

    # Take the sources to x on a metal2 strap across the row, because the lower gate bar closes
    # the row's bottom edge. The strap lands on the n+ ring of x at both sides.
    rect m2 2.2 $src0 30.8 $src1
    via1 2.5 $src0 $src1
    via1 30.5 $src0 $src1

    # drain straps to the right edge, from the first device and from the replica
    rect m2 $dleft $s0 $right $s1
    rect m2 $rleft $s2 $right $s3
    lassign $drains d0 d1
    pin $d0 m2 [expr {$right - 0.5}] $s0 $right $s1 $i0
    pin $d1 m2 [expr {$right - 0.5}] $s2 $right $s3 $i1
}

pin vss m1 0 0 0.6 0.6 1
pin x m1 2.2 11.0 4.1 13.0 2

select top cell
writeall force
gds write xstage.gds
quit -noprompt
