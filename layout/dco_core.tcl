# dco_core: the ring DCO core drawn in Magic (IHP SG13G2), one batch script for this block.
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dco_core.tcl
# (`make layout`) writes build/layout/dco_core.gds and build/layout/dco_core.mag.
# Devices and MIM caps come from the kit's own generators (sg13g2::sg13_lv_nmos, _pmos, cap_cmim,
# through magic::gencell); the decoder's cells are the kit's standard cells read from its GDS with
# `gds readonly true`.  Every wire and via is placed here by its own coordinates (um).
#
# Floor plan (x right, y up):
#   decoder (two rows of kit cells, channels ch0..ch2)  |  15 switch-line risers  |  vss strap
#   |  eight node columns k = 0..7 (column k is ring node p_k).
#   A column holds, bottom to top: the bus crossing, the NMOS row (MNI[k], MNL[k]), the PMOS row
#   (MPI[k], MPL[k], one n-well on vring for all eight columns), row 0 (fixed load CF[k]) and rows
#   1..15 (band load C_j[k] with its switch MS_j[k] beside it and its off-load keeper MK_j[k] under
#   it, on a vring line that rises through the column).  CVR sits above the decoder.
#
# Symmetry: the eight columns are one tile repeated by translation, so every node has the same
# stage, the same latch, the same sixteen loads and the same top-plate strap.  The ring hops go
# through an eight-track bus under the stages: every track runs the full width between two vss
# shield tracks, and every column drops three M4 spines (its output, its inverter's input, its
# latch's input), each over the whole bus, so each node carries one track and one spine of each
# kind (its own column's output spine, column k-3's inverter spine, column k-4's latch spine) and
# the same via count, whatever its place in p0 -> p5 -> p2 -> ... -> p3.  Translation (not
# mirroring) was chosen because a mirrored pair would give two kinds of column (drain left or
# right of the gate) and so two wirings; the bus makes the hops equal in capacitance, which is what
# sets T/8 (extracted: 69.3 to 70.7 fF of wire a node, commit 37a90c2; 69.6 to 70.8 fF with the
# keepers, commit 5e9d557).
# Left alone: column 0 and column 7 each have one neighbour column instead of two: their nodes p0
# and p7 couple 10.2 fF to other ring nodes against 12.4 fF, and 2.2 fF more to vss (the vss strap,
# the edge), so their totals stay within 1.5 % of the others'.

set PDK_ROOT $env(PDK_ROOT)
set OUT [expr {[info exists env(DCO_LAYOUT_OUT)] ? $env(DCO_LAYOUT_OUT) : "build/layout"}]
file mkdir $OUT
drc off
random seed 17 ;# fixed: the generators' cell names are then the same on every build

# ---------------------------------------------------------------- helpers
proc g {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }
proc R {layer x1 y1 x2 y2} {
    box [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}
# vias are painted after all wires (a list), so that no later wire is painted over them
set ::VIAS {}
proc V {lo hi x y} {
    # a via stack from metal lo to metal hi at (x, y): 0.2 um cuts (0.62 um for TopVia1); pads
    # (0.4 um, 0.16 um2 over the 0.144 um2 minimum area; 0.82 um of Metal5 under a TopVia1) only
    # on the metals strictly between lo and hi: lo's and hi's metal is the wire's own
    for {set l $lo} {$l < $hi} {incr l} {
        if {$l > $lo} {
            set p [expr {$l == 5 ? 0.41 : 0.2}]
            R m$l [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
        }
        lappend ::VIAS [list via$l $x $y [expr {$l == 5 ? 0.31 : 0.1}]]
    }
}
proc paint_vias {} {
    foreach v $::VIAS {
        lassign $v t x y h
        set x [g $x]; set y [g $y] ;# centre on the 5 nm grid first, so the cut keeps its size
        R $t [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}
proc L {text layer x y} {
    box [g $x]um [g $y]um [g $x]um [g $y]um
    label $text c $layer
    port make [incr ::PORTNO]
}
set ::PORTNO 0

# one definition per device size, from the kit's generator; then placed by its centre
array set DEF {}
proc devdef {gen args} {
    set key "$gen $args"
    if {[info exists ::DEF($key)]} { return $::DEF($key) }
    set before [cellname list children dco_core]
    box 0 0 0 0
    magic::gencell sg13g2::$gen tmp_gen {*}$args
    set after [cellname list children dco_core]
    set new ""
    foreach c $after { if {[lsearch -exact $before $c] < 0} { set new $c } }
    select cell tmp_gen
    delete
    set ::DEF($key) $new
    return $new
}
proc place {def name x y} {
    box 0 0 0 0
    getcell $def child 0 0 parent [g $x]um [g $y]um
    identify $name
}
# a MOS of the kit: own guard ring (p+ on an NMOS, n+ in the n-well on a PMOS), gates joined by
# the generator, gate contacts at both ends (with the bottom one left out, the ring comes within
# 0.22 um of the gate and pSD.i/pSD.j fail).  w is the finger width, as the generator takes it.
# The device is centred on (x, y): strips at x +-(l + 0.38) k, gate contacts at y +-(w/2 + 0.22),
# ring's Metal1 band from w/2 + 0.51 to w/2 + 0.67.
proc mos {type w nf name x y} {
    set d [devdef sg13_lv_$type w $w l 0.13 nf $nf guard 1 conn_gates 1]
    place $d $name $x $y
}
# the off-load keeper (xschem/dco_core.sch, MK_j[k]): the kit's thick-oxide PMOS, 0.15/2, with its
# own n+ ring in its own n-well (the generator draws the n-well 0.62 um past the ring and the
# ThickGateOx over it).  conn_gates 0 and polycov 50: with conn_gates 1 the generator runs the gate
# contacts' Metal1 out to the strips' centres, 0.095 um from the 0.15 um device's strips (M1.b); at
# half coverage the gate bars end 0.55 um short of them.  No vias from the generator (its Metal2
# pads are under Metal2's minimum area): the stacks are drawn here.  Centred on (x, y): drain strip
# at x - 1.22, source strip at x + 1.22, gate bars (Metal1, 1.03 x 0.16 um) at y +-0.305, ring's
# Metal1 band from 0.595 to 0.755 above and below, +-1.65 to 1.81 beside; n-well +-2.5 by +-1.445.
proc keeper {name x y} {
    set d [devdef sg13_hv_pmos w 0.15 l 2 nf 1 guard 1 conn_gates 0 polycov 50 viasrc 0 viadrn 0 viagate 0]
    place $d $name $x $y
}
proc mim {w name x y} {
    set d [devdef cap_cmim w $w l $w]
    place $d $name $x $y
}

# ---------------------------------------------------------------- cells
gds readonly true
gds read $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds
load dco_core
box 0 0 0 0

# ---------------------------------------------------------------- sizes (xschem/dco_core.sch)
# band load widths C1..C15 (um, square) and switch widths MS1..MS15 (um): the schematic's
set CW_LIST {2.83 2.91 2.99 3.08 3.17 3.26 3.36 3.45 3.55 3.65 3.76 3.87 3.98 4.10 4.21}
set SW_LIST {0.80 0.85 0.90 0.95 1.00 1.05 1.15 1.20 1.25 1.35 1.40 1.50 1.60 1.70 1.80}
set CF 3.46        ;# fixed load on p1..p7
set CF0 3.46       ;# p0: the same as p1..p7 (review R23: a larger p0 put 0.5-0.8 ps into every tap spacing)
set CVR 26.0       ;# vring decoupling

# ---------------------------------------------------------------- floor plan constants
set WD 31.5                    ;# decoder width
set XA [expr {$WD + 13.0}]     ;# column 0's left edge
set CP 8.9                     ;# column pitch: switch ring (2.45) + the largest band plate (5.41) + gaps
set XV [expr {$XA - 2.5}]      ;# vring riser (TM1 from CVR down to the PMOS rails)
set XS [expr {$XA - 1.0}]      ;# vss strap (M2)
set XE [expr {$XA + 8 * $CP}]  ;# right edge of the columns
set yN 14.0                    ;# NMOS row centre
set yP [expr {$yN + 8.8}]      ;# PMOS row centre (n-well 1.6 um above the NMOS rings' p-well)
set yJ 27.5                    ;# output spine's turn up to the column strap
set yA 30.0                    ;# array bottom
# keeper MK_j[k]: centre 5.75 um right of its column's edge, the middle of the free active between
# its own switch's ring and the next column's (0.8 um to spare each side of its n-well, NW.f asks
# 0.24), so it lies under its own load's plate: the MIM sits between Metal5 and TopMetal1, and its
# Metal5 bottom plate (the switch node) screens everything below it from the plate's top (the ring
# node).  Its drain then rises straight into that Metal5, with no wire beside anything.
set XK 5.75
# bus: 17 M3 tracks, pitch 0.6: vss shields on even tracks, p_i on track 2i+1
proc ytrack {t} { return [expr {0.6 * $t + 0.3}] }
proc yp {i} { return [ytrack [expr {2 * $i + 1}]] }

# ---------------------------------------------------------------- bus
for {set t 0} {$t <= 16} {incr t} {
    set y [ytrack $t]
    R m3 [expr {$XA - 1.3}] [expr {$y - 0.15}] $XE [expr {$y + 0.15}]
    if {$t % 2 == 0} { V 2 3 $XS $y }
}

# ---------------------------------------------------------------- stages, one column a node
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$XA + $k * $CP}]
    set xi [expr {$x + 2.2}]    ;# ring inverter (nf 4, 4 um fingers)
    set xl [expr {$x + 5.6}]    ;# latch inverter (nf 1, 5 um), 0.5 up so both guard rings end level
    foreach {row yc type} [list N $yN n P $yP p] {
        # 16u/16u ring inverter as 4 fingers of 4 um; 5u/5u latch: the schematic's sizes
        mos ${type}mos 4 4 M${row}I_$k $xi $yc
        mos ${type}mos 5 1 M${row}L_$k $xl [expr {$yc + 0.5}]
        # drain strap (p_k): the three drain strips of the ring inverter and the latch's drain
        R m3 [expr {$x + 1.0}] [expr {$yc + 0.65}] [expr {$x + 5.5}] [expr {$yc + 0.95}]
        foreach dx {-1.02 0 1.02} { V 2 3 [expr {$xi + $dx}] [expr {$yc + 0.8}] }
        V 2 3 [expr {$xl - 0.255}] [expr {$yc + 0.8}]
        # sources: onto the row's rail (vss or vring), drawn below for the whole row
        foreach dx {-0.51 0.51} { V 2 3 [expr {$xi + $dx}] [expr {$yc - 0.8}] }
        V 2 3 [expr {$xl + 0.255}] [expr {$yc - 0.8}]
        # gate straps: ring inverter (p_(k+3)) and latch (p_(k+4)); Metal2 bars over the
        # generator's gate pads at both ends (one pad alone is under Metal2's minimum area)
        R m3 [expr {$x + 1.1}] [expr {$yc + 2.07}] [expr {$x + 3.3}] [expr {$yc + 2.37}]
        foreach dx {-0.765 -0.255 0.255 0.765} { V 2 3 [expr {$xi + $dx}] [expr {$yc + 2.22}] }
        R m3 [expr {$x + 5.4}] [expr {$yc + 3.07}] [expr {$x + 6.6}] [expr {$yc + 3.37}]
        V 2 3 $xl [expr {$yc + 3.22}]
        foreach yg [list [expr {$yc + 2.22}] [expr {$yc - 2.22}]] {
            R m2 [expr {$xi - 0.865}] [expr {$yg - 0.145}] [expr {$xi + 0.865}] [expr {$yg + 0.145}]
        }
        foreach yg [list [expr {$yc + 3.22}] [expr {$yc - 2.22}]] {
            R m2 [expr {$xl - 0.3}] [expr {$yg - 0.145}] [expr {$xl + 0.3}] [expr {$yg + 0.145}]
        }
        V 3 4 [expr {$x + 1.45}] [expr {$yc + 2.22}]
        V 3 4 [expr {$x + 6.3}] [expr {$yc + 3.22}]
        V 3 4 [expr {$x + 4.0}] [expr {$yc + 0.8}]
    }
    # spines (M4, 0.3 um), all from the bus bottom: A = inverter input, B = latch input, O = output
    R m4 [expr {$x + 1.3}] 0.0 [expr {$x + 1.6}] [expr {$yP + 2.42}]
    R m4 [expr {$x + 6.15}] 0.0 [expr {$x + 6.45}] [expr {$yP + 3.42}]
    R m4 [expr {$x + 3.85}] 0.0 [expr {$x + 4.15}] [expr {$yJ + 0.25}]
    V 3 4 [expr {$x + 1.45}] [yp [expr {($k + 3) % 8}]]
    V 3 4 [expr {$x + 6.3}] [yp [expr {($k + 4) % 8}]]
    V 3 4 [expr {$x + 4.0}] [yp $k]
    # output up to the column's TM1 strap: via4 at the spine's top, M5 bar, TopVia1 under the strap
    V 4 5 [expr {$x + 4.0}] $yJ
    R m5 [expr {$x + 3.8}] [expr {$yJ - 0.35}] [expr {$x + 6.0}] [expr {$yJ + 0.35}]
    V 5 6 [expr {$x + 5.6}] $yJ
}
# NMOS row: p+ rings and sources on vss; PMOS row: n+ rings and sources on vring
foreach {yc xl} [list $yN [expr {$XS - 0.2}] $yP [expr {$XV - 0.2}]] {
    # the ring rail overlaps the rings' bottom band by 0.07 um (0.29 um together): one widened past 0.3 um
    # would need 0.22 um to the gate bar 0.185 um inside the ring (M1.e)
    R m1 $xl [expr {$yc - 2.80}] [expr {$XE - 2.0}] [expr {$yc - 2.6}]
    R m3 [expr {$xl - 0.1}] [expr {$yc - 0.95}] [expr {$XE - 2.0}] [expr {$yc - 0.65}]
}
R m1 [expr {$XS - 0.2}] [expr {$yN - 2.935}] [expr {$XS + 0.2}] [expr {$yN - 2.535}]
V 1 2 $XS [expr {$yN - 2.735}]
V 2 3 $XS [expr {$yN - 0.8}]
R m2 [expr {$XV - 0.15}] [expr {$yP - 2.9}] [expr {$XV + 0.15}] [expr {$yP - 0.65}]
R m1 [expr {$XV - 0.2}] [expr {$yP - 2.935}] [expr {$XV + 0.2}] [expr {$yP - 2.535}]
V 1 2 $XV [expr {$yP - 2.735}]
V 2 3 $XV [expr {$yP - 0.8}]
V 3 6 $XV [expr {$yP - 0.8}]
# one n-well for all sixteen PMOS, on vring (tied by their n+ rings)
R nwell [expr {$XA + 0.21}] [expr {$yP - 3.05}] [expr {$XE - $CP + 6.825}] [expr {$yP + 4.05}]

# ---------------------------------------------------------------- loads
# row 0: fixed loads CF, bottom plate to vss through an M5 tab and a stack onto the row's M3 line
set yb $yA
set h0 [expr {$CF0 + 2.0}]
set yc0 [expr {$yb + $h0 / 2.0}]
R m3 [expr {$XA - 1.3}] [expr {$yc0 - 0.2}] [expr {$XE - 7.0}] [expr {$yc0 + 0.2}]
V 2 3 $XS $yc0
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$XA + $k * $CP}]
    set w [expr {$k == 0 ? $CF0 : $CF}]
    mim $w CF_$k [expr {$x + 5.6}] $yc0
    R m5 [expr {$x + 1.05}] [expr {$yc0 - 0.25}] [expr {$x + 5.6 - $w / 2.0 - 0.3}] [expr {$yc0 + 0.25}]
    V 3 5 [expr {$x + 1.3}] $yc0
}
set yb [expr {$yb + $h0}]
# rows 1..15: load j, its switch left of it (its drain up to the bottom plate through an M5 tab,
# its gate on the row's M3 line on_j, its source tied to its own p+ ring, the rings on an M1 rail)
set YROW {}
for {set j 1} {$j <= 15} {incr j} {
    set w [lindex $CW_LIST [expr {$j - 1}]]
    set ws [lindex $SW_LIST [expr {$j - 1}]]
    set h [expr {$w + 2.0}]
    set yc [expr {$yb + $h / 2.0}]
    set ygate [expr {$yc + $ws / 2.0 + 0.22}]
    lappend YROW $ygate
    R m1 [expr {$XS - 0.2}] [expr {$yc - $ws / 2.0 - 0.80}] [expr {$XE - 6.5}] [expr {$yc - $ws / 2.0 - 0.6}]
    R m3 [expr {$WD + 0.6 * $j - 0.15}] [expr {$ygate - 0.15}] [expr {$XE - $CP + $XK + 0.15}] [expr {$ygate + 0.15}]
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$XA + $k * $CP}]
        mim $w C${j}_$k [expr {$x + 5.6}] $yc
        mos nmos $ws 1 MS${j}_$k [expr {$x + 1.3}] $yc
        # source strip to the ring (M1 bridge)
        R m1 [expr {$x + 1.6}] [expr {$yc - 0.1}] [expr {$x + 2.05}] [expr {$yc + 0.1}]
        # drain and source strips' Metal2 widened away from the gate (a 0.8 um strip alone is
        # under Metal2's minimum area)
        set hb [expr {$ws / 2.0 - 0.135}]
        R m2 [expr {$x + 0.7}] [expr {$yc - $hb}] [expr {$x + 1.145}] [expr {$yc + $hb}]
        R m2 [expr {$x + 1.455}] [expr {$yc - $hb}] [expr {$x + 1.9}] [expr {$yc + $hb}]
        # gate onto on_j (Metal2 pads over both gate contacts: Metal2's minimum area)
        foreach yg [list $ygate [expr {2 * $yc - $ygate}]] {
            R m2 [expr {$x + 1.0}] [expr {$yg - 0.145}] [expr {$x + 1.6}] [expr {$yg + 0.145}]
        }
        V 2 3 [expr {$x + 1.3}] $ygate
        # drain up to the plate
        V 2 5 [expr {$x + 1.045}] $yc
        R m5 [expr {$x + 0.795}] [expr {$yc - 0.25}] [expr {$x + 5.6 - $w / 2.0 - 0.3}] [expr {$yc + 0.25}]
        # keeper MK_j[k], level with the switch's top gate contact so that its top gate bar lies
        # under on_j: the gate needs no wire of its own, only a stack onto the row's line
        set xk [expr {$x + $XK}]
        set yk [expr {$ygate - 0.305}]
        keeper MK${j}_$k $xk $yk
        # gate: a Metal1 pad on the top bar (0.16 um holds no Via1), up to on_j
        R m1 [expr {$xk - 0.15}] [expr {$ygate - 0.105}] [expr {$xk + 0.15}] [expr {$ygate + 0.105}]
        V 1 3 $xk $ygate
        # drain: a Metal1 pad over the strip (Metal1's minimum area), Via1, a Metal2 jog 0.4 um down
        # (the stack's Metal3 pad then keeps 0.35 um from on_j), and a stack up into the plate's own
        # Metal5 right above: no wire on the switch node but the jog.  With the keeper's ring and
        # gate under its plate, the switch node's wiring went from 2.0-3.2 to 2.6-3.6 fF (0.4 fF of it
        # to vring), against the plate's C_j of 12-27 fF.
        R m1 [expr {$xk - 1.42}] [expr {$yk - 0.15}] [expr {$xk - 1.07}] [expr {$yk + 0.15}]
        V 1 2 [expr {$xk - 1.245}] $yk
        R m2 [expr {$xk - 1.445}] [expr {$yk - 0.6}] [expr {$xk - 1.045}] [expr {$yk + 0.2}]
        V 2 5 [expr {$xk - 1.245}] [expr {$yk - 0.4}]
        # source and n+ ring: one Metal1 bridge, and Via1 onto the column's vring line
        R m1 [expr {$xk + 1.07}] [expr {$yk - 0.15}] [expr {$xk + 1.81}] [expr {$yk + 0.15}]
        V 1 2 [expr {$xk + 1.5}] $yk
    }
    set yb [expr {$yb + $h}]
}
set yTop $yb
# vring up each column to its 15 keepers: Metal2, 0.3 um, over the keepers' source side (x + 7.25),
# from the PMOS row's vring rail (Metal3, extended 0.5 um on column 7 to reach it).  Metal2
# because the rows' lines are Metal1 rails and Metal3 on_j, which it crosses at right angles, and
# because under the plates it is three levels below their Metal5; it runs 0.5 um clear of the
# column's TopMetal1 strap and under the Metal5 plates, which screen it from the ring node (in the
# PMOS row it passes 0.65 um from the latch spine, Metal4, for 4 um).  The same line outside the
# plates (x + 8.6, a Metal1 bridge out to it) gave the switch nodes no less and the ring nodes
# more.  With the keepers the ring nodes carry 0.2-0.3 fF more wiring than without.
R m3 [expr {$XE - 2.1}] [expr {$yP - 0.95}] [expr {$XE - 1.5}] [expr {$yP - 0.65}]
for {set k 0} {$k < 8} {incr k} {
    set xv [expr {$XA + $k * $CP + $XK + 1.5}]
    R m2 [expr {$xv - 0.15}] [expr {$yP - 0.95}] [expr {$xv + 0.15}] [expr {$yk + 0.15}]
    V 2 3 $xv [expr {$yP - 0.8}]
}
# column top-plate straps (TM1, 2 um): every load of the column and the output riser
for {set k 0} {$k < 8} {incr k} {
    set x [expr {$XA + $k * $CP}]
    R m6 [expr {$x + 4.6}] [expr {$yJ - 0.8}] [expr {$x + 6.6}] [expr {$yTop - 0.8}]
}
# vss strap (M2) over the whole height; the switch rails' vias onto it
R m2 [expr {$XS - 0.2}] 0.0 [expr {$XS + 0.2}] $yTop
set yb [expr {$yA + $h0}]
for {set j 1} {$j <= 15} {incr j} {
    set w [lindex $CW_LIST [expr {$j - 1}]]
    set ws [lindex $SW_LIST [expr {$j - 1}]]
    set yc [expr {$yb + ($w + 2.0) / 2.0}]
    R m1 [expr {$XS - 0.2}] [expr {$yc - $ws / 2.0 - 0.935}] [expr {$XS + 0.2}] [expr {$yc - $ws / 2.0 - 0.535}]
    V 1 2 $XS [expr {$yc - $ws / 2.0 - 0.735}]
    set yb [expr {$yb + $w + 2.0}]
}

# ---------------------------------------------------------------- vring decoupling over the decoder
set xc0 1.0
set yv0 [expr {$yA - 1.0}]
set s [expr {$CVR + 1.2}]
mim $CVR CVR [expr {$xc0 + $s / 2.0}] [expr {$yv0 + $s / 2.0}]
# top plate (vring): TM1 tab to the riser at XV
R m6 [expr {$xc0 + 19.0}] [expr {$yv0 + 0.8}] [expr {$XV + 0.8}] [expr {$yv0 + 2.6}]
R m6 [expr {$XV - 0.85}] [expr {$yP - 1.6}] [expr {$XV + 0.85}] [expr {$yv0 + 2.6}]
# bottom plate (vss): M5 tab to the vss strap at row 0's line
R m5 [expr {$xc0 + $s - 0.5}] [expr {$yc0 - 0.3}] [expr {$XS + 0.3}] [expr {$yc0 + 0.3}]
V 3 5 $XS $yc0

# ---------------------------------------------------------------- band decoder (kit cells, vdd)
# pins: cell -> {pin x y dir [lane]} in the cell's own um (dir: d = down to the channel below,
# u = up to the channel above); the via sits inside the pin's Metal1 shape of the kit's LEF
array set PINS {
    sg13g2_or3_1   {A 1.905 1.7025 d  B 1.325 1.7025 d  C 0.565 1.7025 d  X 2.875 2.69 u}
    sg13g2_or2_1   {A 1.0475 1.765 d  B 0.96 2.45 d  X 1.975 2.81 u}
    sg13g2_a21o_1  {A1 2.3975 1.7625 d  A2 2.935 0.685 d  B1 1.9025 1.7625 d  X 0.3825 2.6 u}
    sg13g2_o21ai_1 {A1 0.42 1.72 d  A2 0.94 1.72 d  B1 1.44 1.72 d  Y 1.32 2.8 u}
    sg13g2_and2_1  {A 0.4425 0.6825 d  B 0.975 1.6525 d  X 2.025 2.65 u}
    sg13g2_and3_1  {A 0.6 0.6325 d  B 1.325 1.69 d  C 1.9125 1.675 d  X 2.9225 2.705 u}
    sg13g2_nor2_1  {A 0.515 1.685 d  B 1.4125 1.685 d  Y 1.41 2.7 u}
    sg13g2_nand2_1 {A 1.435 1.685 d  B 0.475 1.685 d  Y 0.96 2.6 u}
    sg13g2_inv_1   {A 0.4675 1.685 d  Y 0.97 2.6 u}
}
array set WIDTH {sg13g2_or3_1 3.36 sg13g2_or2_1 2.4 sg13g2_a21o_1 3.36 sg13g2_o21ai_1 2.4
                 sg13g2_and2_1 2.4 sg13g2_and3_1 3.36 sg13g2_nor2_1 1.92 sg13g2_nand2_1 1.92
                 sg13g2_inv_1 1.44}
set yD0 2.4
set yD1 12.6
# channel tracks (M3, 0.3 um, pitch 0.6)
array set TRK {}
set i 0; foreach n {b0 b1 b2} { set TRK(0,$n) [expr {0.3 + 0.6 * $i}]; incr i }
set i 0; foreach n {b2 b3 g0 g1 g2 g4n g4 g5 g6} { set TRK(1,$n) [expr {6.9 + 0.6 * $i}]; incr i }
for {set j 1} {$j <= 15} {incr j} { set TRK(2,on$j) [expr {17.0 + 0.6 * ($j - 1)}] }
# rows: instance cell x {pin net ...}; row 1 also holds XG4 (g4n -> g4, output taken down to ch1)
set ROW0 {
    XG0  sg13g2_or3_1   2.6   {A b2 B b1 C b0 X g0}
    XG1  sg13g2_or2_1   5.96  {A b2 B b1 X g1}
    XG2  sg13g2_a21o_1  8.36  {A1 b1 A2 b0 B1 b2 X g2}
    XG4N sg13g2_o21ai_1 11.72 {A1 b1 A2 b0 B1 b2 Y g4n}
    XG5  sg13g2_and2_1  14.12 {A b2 B b1 X g5}
    XG6  sg13g2_and3_1  16.52 {A b2 B b1 C b0 X g6}
}
set ROW1 {}
set x 1.0
set gl {g6 g5 g4 b2 g2 g1 g0}
for {set m 6} {$m >= 0} {incr m -1} {
    lappend ROW1 XDH_$m sg13g2_nand2_1 $x [list A b3 B [lindex $gl [expr {6 - $m}]] Y on[expr {7 - $m}]]
    set x [expr {$x + 1.92}]
}
lappend ROW1 XDM sg13g2_inv_1 $x {A b3 Y on8}
set x [expr {$x + 1.44}]
for {set m 6} {$m >= 0} {incr m -1} {
    lappend ROW1 XDL_$m sg13g2_nor2_1 $x [list A b3 B [lindex $gl [expr {6 - $m}]] Y on[expr {15 - $m}]]
    set x [expr {$x + 1.92}]
}
lappend ROW1 XG4 sg13g2_inv_1 $x {A g4n Y g4}
set XG4X $x

# the verticals: list of {x y1 y2 net} to check that no two nets' M2 lines come too near
set VERT {}
proc vert {x y1 y2 net} {
    # y1 at the pin, y2 at the track; a short line runs on past the track to 0.72 um (M2.d)
    set x [g $x]
    if {abs($y2 - $y1) < 0.52} { set y2 [expr {$y2 > $y1 ? $y1 + 0.52 : $y1 - 0.52}] }
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    R m2 [expr {$x - 0.1}] [expr {$y1 - 0.15}] [expr {$x + 0.1}] [expr {$y2 + 0.15}]
    lappend ::VERT [list $x $y1 $y2 $net]
}
set XMAX(0) 0; set XMAX(1) 0
foreach {name cell cx conns} $ROW1 { place $cell $name $cx $yD1 }
# row 1 inputs (down to ch1) first: their x are the lanes row 0's outputs must keep clear of
set LANES {}
foreach {name cell cx conns} $ROW1 {
    set p $PINS($cell)
    foreach {pin net} $conns {
        set i [lsearch -exact $p $pin]
        set px [expr {$cx + [lindex $p [expr {$i + 1}]]}]
        set py [expr {$yD1 + [lindex $p [expr {$i + 2}]]}]
        set dir [lindex $p [expr {$i + 3}]]
        if {$name eq "XG4" && $pin eq "Y"} { set dir d; set py [expr {$yD1 + 0.9}] }
        V 1 2 $px $py
        if {$dir eq "d"} {
            vert $px $TRK(1,$net) $py $net
            V 2 3 $px $TRK(1,$net)
            lappend LANES $px
        } else {
            vert $px $py $TRK(2,$net) $net
            V 2 3 $px $TRK(2,$net)
            # ch2 track to its riser
            set j [string range $net 2 end]
            R m3 [expr {$px - 0.15}] [expr {$TRK(2,$net) - 0.15}] [expr {$WD + 0.6 * $j + 0.15}] [expr {$TRK(2,$net) + 0.15}]
        }
    }
}
set XB2 1.6 ;# b2 from ch0 to ch1, past row 0's left end
lappend LANES $XB2
foreach {name cell cx conns} $ROW0 {
    place $cell $name $cx $yD0
    set p $PINS($cell)
    foreach {pin net} $conns {
        set i [lsearch -exact $p $pin]
        set px [expr {$cx + [lindex $p [expr {$i + 1}]]}]
        set py [expr {$yD0 + [lindex $p [expr {$i + 2}]]}]
        set dir [lindex $p [expr {$i + 3}]]
        V 1 2 $px $py
        set lx $px
        if {$name eq "XG1" && $pin eq "B"} { set lx [expr {$cx + 0.45}] }
        if {$dir eq "u"} {
            # a lane clear of row 1's inputs by 0.45 um (0.2 um lines, 0.21 um spacing)
            set best ""
            for {set s 0} {$s <= 200} {incr s} {
                foreach c [list [expr {$px + 0.01 * $s}] [expr {$px - 0.01 * $s}]] {
                    set ok 1
                    foreach l $LANES { if {abs($c - $l) < 0.45} { set ok 0; break } }
                    if {$ok && $best eq ""} { set best $c }
                }
                if {$best ne ""} break
            }
            set lx [g $best]
        }
        if {$lx != $px} {
            R m2 [expr {min($lx, $px) - 0.15}] [expr {$py - 0.1}] [expr {max($lx, $px) + 0.15}] [expr {$py + 0.1}]
        }
        set ch [expr {$dir eq "d" ? 0 : 1}]
        vert $lx $py $TRK($ch,$net) $net
        V 2 3 $lx $TRK($ch,$net)
    }
}
vert $XB2 $TRK(0,b2) $TRK(1,b2) b2
V 2 3 $XB2 $TRK(0,b2)
V 2 3 $XB2 $TRK(1,b2)
# channel tracks 0 and 1
foreach {key y} [array get TRK] {
    lassign [split $key ,] ch net
    if {$ch == 2} continue
    set x2 [expr {$ch == 0 ? 19.9 : 31.0}]
    R m3 0.9 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}
# check: two verticals of different nets closer than 0.41 um with overlapping spans
foreach a $VERT {
    foreach b $VERT {
        lassign $a xa a1 a2 na; lassign $b xb b1 b2 nb
        if {$na ne $nb && abs($xa - $xb) < 0.41 && $a1 <= $b2 + 0.41 && $b1 <= $a2 + 0.41} {
            puts "dco_core.tcl: verticals too near: $a / $b"; quit -noprompt
        }
    }
}
# risers: on_j from its ch2 track up to its load row's M3 line
for {set j 1} {$j <= 15} {incr j} {
    set xr [expr {$WD + 0.6 * $j}]
    set yr [lindex $YROW [expr {$j - 1}]]
    R m2 [expr {$xr - 0.1}] [expr {$TRK(2,on$j) - 0.15}] [expr {$xr + 0.1}] [expr {$yr + 0.15}]
    V 2 3 $xr $TRK(2,on$j)
    V 2 3 $xr $yr
}
# decoder rails: VSS right to the vss strap, VDD left to the vdd strap (M2 at x 0.3)
foreach {y xend} [list $yD0 19.88 $yD1 [expr {$XG4X + 1.44}]] {
    R m1 1.0 [expr {$y - 0.22}] [expr {$XS + 0.2}] [expr {$y + 0.22}]
    V 1 2 $XS $y
    R m1 0.1 [expr {$y + 3.56}] $xend [expr {$y + 4.0}]
    V 1 2 0.3 [expr {$y + 3.78}]
}
R m2 0.1 [expr {$yD0 + 3.5}] 0.5 [expr {$yD1 + 4.06}]

paint_vias

# ---------------------------------------------------------------- ports, on metal, in this cell
L vring m3 [expr {$XV + 0.3}] [expr {$yP - 0.8}]
L b0 m3 1.1 $TRK(0,b0)
L b1 m3 1.1 $TRK(0,b1)
L b2 m3 1.1 $TRK(0,b2)
L b3 m3 1.1 $TRK(1,b3)
for {set i 0} {$i < 8} {incr i} { L p$i m3 [expr {$XE - 0.3}] [yp $i] }
L vdd m2 0.3 [expr {$yD0 + 6.0}]
L vss m2 $XS 4.5

feedback save $OUT/feedback.tcl
cd $OUT
save dco_core
gds write dco_core.gds
puts "dco_core.tcl: wrote $OUT/dco_core.gds"
quit -noprompt
