# comparator: StrongARM comparator with input RC filters and NAND output latch (xschem/comparator.sch).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/comparator.tcl
# Writes build/layout/comparator/comparator.mag and the generated device cells beside it.
# Units are um; x = 0 is the axis of symmetry of the analog core (P side left, N side right).
# Bottom to top: pins, digital row (G_ck | G_b | G_x | G_r | G_y | G_q | G_c2 G_c1, mirrored about x = 0
# except the clock and clear buffers at the ends),
# M3 track channel, latch PMOS and precharge, latch NMOS, input pair with tail switch, gate channel,
# kickback row. The filter resistors run up both sides; the filter caps (M5/TopMetal1) sit over the core.
# ip/in, xp/xn and op/on are each twisted at the axis so the two nets of a pair see the same rows.
# Metal4 is used only in the four via stacks of the MIM caps.

set out build/layout/comparator
file mkdir $out
cd $out
load comparator
units microns
snap internal
drc off
box values 0 0 0 0

# ---- helpers ----
proc r {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# via1/via2 (0.2 um cut box) with 0.05 um metal end caps along dir (v = vertical, h = horizontal)
# metal pad around a via cut: 0.05 end caps along dir, 0.01 (M1) or 0.005 at the sides
proc pad {layer x y dir} {
    set a [expr {$layer eq "metal1" ? 0.105 : 0.1}]
    if {$dir eq "v"} {set ex $a; set ey 0.155} else {set ex 0.155; set ey $a}
    r $layer [expr {$x-$ex}] [expr {$y-$ey}] [expr {$x+$ex}] [expr {$y+$ey}]
}
proc via {n x y d1 d2} {
    pad metal$n $x $y $d1
    pad metal[expr {$n + 1}] $x $y $d2
    r via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc v12 {x y {d1 v} {d2 v}} {via 1 $x $y $d1 $d2}
proc v23 {x y {d1 v} {d2 v}} {via 2 $x $y $d1 $d2}
proc v13 {x y {dir v}} {via 1 $x $y $dir $dir; via 2 $x $y $dir $dir}
# wires: metal rectangle of width wd centred on a segment
proc h {layer y x1 x2 {wd 0.2}} {r $layer $x1 [expr {$y-$wd/2}] $x2 [expr {$y+$wd/2}]}
proc v {layer x y1 y2 {wd 0.2}} {r $layer [expr {$x-$wd/2}] $y1 [expr {$x+$wd/2}] $y2}

# MOS from the kit generator, no gate contacts (drawn below per finger); centre at (x, y)
proc mos {name type w l nf x y} {
    set p [sg13g2::${type}_defaults]
    dict set p w $w; dict set p l $l; dict set p nf $nf; dict set p topc 0; dict set p botc 0
    box values -100 -100 -100 -100
    magic::gencell sg13g2::$type $name {*}$p
    select cell $name
    set b [box values]
    move to [expr {$x - ([lindex $b 2]-[lindex $b 0])/2.0}] [expr {$y - ([lindex $b 3]-[lindex $b 1])/2.0}]
    select clear
}
proc pitch {l} {expr {$l + 0.38}}
proc col {x nf l k} {expr {$x + ($k - $nf/2.0) * [pitch $l]}}
proc gate {x nf l i} {expr {$x + ($i - ($nf-1)/2.0) * [pitch $l]}}
# gate contact on finger at gx, pad centre yc, poly drawn from the diffusion edge ye
proc gc {gx l ye yc} {
    r poly [expr {$gx-$l/2}] $ye [expr {$gx+$l/2}] $yc
    r poly [expr {$gx-0.15}] [expr {$yc-0.15}] [expr {$gx+0.15}] [expr {$yc+0.15}]
    r polycont [expr {$gx-0.08}] [expr {$yc-0.08}] [expr {$gx+0.08}] [expr {$yc+0.08}]
    r metal1 [expr {$gx-0.215}] [expr {$yc-0.105}] [expr {$gx+0.215}] [expr {$yc+0.105}]
}
# M1 strip of a source/drain column stretched to y
proc s1 {x y0 y} {v metal1 $x $y0 $y 0.26}
# M2 strip of a column stretched to y
proc s2 {x y0 y} {v metal2 $x $y0 $y 0.2}
# substrate / well tap strip with M1 over it
proc tap {kind x1 x2 yc} {
    if {$kind eq "p"} {set d psubdiff; set c psubdiffcont} else {set d nsubdiff; set c nsubdiffcont}
    r $d $x1 [expr {$yc-0.15}] $x2 [expr {$yc+0.15}]
    r $c [expr {$x1+0.07}] [expr {$yc-0.08}] [expr {$x2-0.07}] [expr {$yc+0.08}]
    r metal1 $x1 [expr {$yc-0.14}] $x2 [expr {$yc+0.14}]
}
proc pin {name idx x1 y1 x2 y2} {
    r metal3 $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c metal3
    port make $idx
}

# ================= analog core =================
set yp 19.1 ;# input pair row
set yk [expr {$yp + 3.36}] ;# kickback row
set ya [expr {$yp + 1.47}] ;# ip gate contacts
set yb [expr {$yp + 1.89}] ;# in gate contacts
set lp 0.2

# Input pair and kickback dummies: one 12-finger row each, fingers 0,1 and 10,11 are dummies
# tied to their own diffusion (tail, ckb). Active fingers A A B B B B A A (A = XM1 / XM11, B =
# XM2 / XM12) put both devices on one centroid; drains xp at columns 3,9, xn at 5,7, tail between.
# The same gate poly runs from a pair finger through the gate channel into the kickback finger
# above it, so each input's kickback device has its pair device's geometry and gate wiring.
mos PAIR sg13_lv_nmos 2.5 $lp 12 0 $yp
mos KICK sg13_lv_nmos 2.5 $lp 12 0 $yk
foreach i {2 3 4 5 6 7 8 9} {
    set gx [gate 0 12 $lp $i]
    r poly [expr {$gx-0.1}] [expr {$yp+1.2}] [expr {$gx+0.1}] [expr {$yk-1.2}]
    # left half: ip (2, 3) at ya, in (4, 5) at yb; right half mirrored in level: in (6, 7) at ya,
    # ip (8, 9) at yb, so each input sees both the pair side and the kickback side of the channel
    if {$i in {2 3 6 7}} {gc $gx $lp [expr {$yp+1.25}] $ya} else {gc $gx $lp [expr {$yp+1.25}] $yb}
}
# ip and in gate bars, twisted at the axis: each leaves on its own side at ya. ip crosses on an M3
# jumper, in on an M1 step at x = 0.
set g3 [gate 0 12 $lp 3]
set g8 [gate 0 12 $lp 8]
set g9 [gate 0 12 $lp 9]
set ym [expr {($ya+$yb)/2.0}]
# (the jumper's vias sit on the finger 3 and 8 contacts: the device columns carry M2 up to 20.2
# and from 21.35, which leaves no room for a via pad between the pads)
h metal1 $ya -7.1 [expr {$g3+0.215}] 0.21
h metal1 $yb [expr {$g8-0.215}] [expr {$g9+0.215}] 0.21
v12 $g3 $ya h h; v23 $g3 $ya h v
v12 $g8 $yb h h; v23 $g8 $yb h v
# M2 via pads: at ya 20.43..20.675, at yb 20.885..21.13 (column M2 ends at 20.215 and 21.345)
proc p2 {x lvl} {
    global ya yb
    if {$lvl eq "a"} {r metal2 [expr {$x-0.3}] 20.43 [expr {$x+0.3}] 20.675} else {r metal2 [expr {$x-0.3}] 20.885 [expr {$x+0.3}] 21.13}
}
p2 $g3 a
p2 $g8 b
# in takes the same via pads: at ya on its own finger 6 contact (between a tail and an xn column,
# as ip's finger 3 pad sits between a tail and an xp column), at yb over finger 3 (kickback side)
set g6 [gate 0 12 $lp 6]
v12 $g6 $ya h h
p2 $g6 a
v12 $g3 $yb h h
p2 $g3 b
v metal3 $g3 $ya $ym 0.2
h metal3 $ym [expr {$g3-0.1}] [expr {$g8+0.1}] 0.2
v metal3 $g8 $ym $yb 0.2
h metal1 $yb [expr {$g3-0.155}] 0.1 0.21
v metal1 0 [expr {$ya-0.105}] [expr {$yb+0.105}]
h metal1 $ya -0.1 7.1 0.21
# dummies: gate contacts on the outer side, tied to the end columns
foreach {dev y0 s} [list PAIR $yp -1 KICK $yk 1] {
    set yc [expr {$y0 + $s*1.47}]
    foreach side {-1 1} {
        foreach i {0 1} {
            set gx [expr {$side * -1 * [gate 0 12 $lp $i]}]
            gc $gx $lp [expr {$y0 + $s*1.25}] $yc
        }
        h metal1 $yc [expr {$side*2.395}] [expr {$side*3.405}] 0.21
        foreach k {0 1 2} {
            set cx [expr {$side * -1 * [col 0 12 $lp $k]}]
            s1 $cx [expr {$y0 + $s*1.1}] [expr {$yc + $s*0.105}]
        }
    }
}
# tail switch XM0 as two halves at the row ends (2 x 2 fingers of 2 um), gates at the bottom
set y0 [expr {$yp - 0.5}]
foreach {nm x} {M0L -4.62 M0R 4.62} {
    mos $nm sg13_lv_nmos 2.0 0.13 2 $x $y0
    foreach i {0 1} {gc [gate $x 2 0.13 $i] 0.13 [expr {$y0-1.0}] [expr {$y0-1.22}]}
    set s [expr {$x < 0 ? -1 : 1}]
    h metal1 [expr {$y0-1.22}] [expr {$s*6.1}] [expr {$s*4.15}] 0.21
    v12 [expr {$s*6.0}] [expr {$y0-1.22}]
    # sources to the vss bar over a substrate tap strip
    foreach k {0 2} {
        set cx [col $x 2 0.13 $k]
        s1 $cx [expr {$y0+0.8}] 20.2
        s2 $cx $y0 20.25
        v13 $cx 20.1
    }
    tap p [expr {$x-0.58}] [expr {$x+0.58}] 20.1
    r metal1 [expr {$x-0.64}] 19.96 [expr {$x+0.64}] 20.24
    # drain to tail bar
    v23 $x [expr {$yp+0.1}]
}
# tail bar
h metal3 [expr {$yp+0.1}] -4.72 4.72 0.3
foreach k {2 4 6 8 10} {v23 [col 0 12 $lp $k] [expr {$yp+0.1}]}
# kickback row: every column on ckb
h metal3 [expr {$yk+0.3}] -6.1 6.1 0.3
for {set k 0} {$k <= 12} {incr k} {v23 [col 0 12 $lp $k] [expr {$yk+0.3}]}
foreach x {-6.0 6.0} {v23 $x [expr {$yk+0.3}]}

# drains: xp (columns 3, 9) and xn (5, 7) on M3 bars twisted at the axis like the gate bars:
# left half xp low (ylo) and xn high (yhi), right half xn low and xp high. The low bar of each side
# takes its latch NMOS sources and precharge drain; xn steps down at x = 0 on M3, xp crosses on an
# M1 jumper between the two bars (M3 source strip at -1.24 to column 9 at 1.74).
set yhi [expr {$yp - 1.9}]
set ylo [expr {$yp - 2.43}]
set yj 16.74 ;# (0.39 above the xn stub, so op and on see the two alike)
foreach {x y} [list -1.74 $ylo -0.58 $yhi 0.58 $ylo 1.74 $yhi] {s2 $x [expr {$yp-1.0}] [expr {$y-0.15}]; v23 $x $y}
# column 9 carries on down to the jumper and to ylo, as column 3 reaches ylo
s2 1.74 [expr {$ylo-0.15}] $yhi
v12 1.74 $yj h v
v12 -1.24 $yj h v
h metal1 $yj -1.395 1.895 0.21
# xn gets the jumper's mirror image as an open M1 stub below the low bar, from its source strip at 1.24
v12 1.24 16.35 h v
h metal1 16.35 -1.4 1.395 0.21
h metal3 $ylo -4.245 -1.14 0.3
h metal3 $yhi -0.68 0.15 0.3
v metal3 0 [expr {$ylo-0.15}] [expr {$yhi+0.15}] 0.3
h metal3 $ylo -0.15 4.245 0.3
h metal3 $yhi 1.0 1.84 0.3

# latch NMOS XM3 (left), XM4 (right): columns x|o|x, gate contacts below
set y3 [expr {$yp - 3.5}]
set y5 [expr {$y3 - 2.2}]
foreach {nm s} {M3 -1 M4 1} {
    set x [expr {$s*1.75}]
    mos $nm sg13_lv_nmos 1.0 0.13 2 $x $y3
    foreach i {0 1} {gc [gate $x 2 0.13 $i] 0.13 [expr {$y3-0.5}] [expr {$y3-0.72}]}
    foreach k {0 2} {set cx [col $x 2 0.13 $k]; s2 $cx [expr {$y3}] [expr {$ylo+0.15}]; v23 $cx $ylo}
    # (the left inner source strip also takes the xp jumper)
    if {$s < 0} {s2 -1.24 $ylo [expr {$yj+0.15}]}
}
# latch PMOS XM5, XM6 below, same columns; gate pads face the NMOS pads: one M1 slab per side
foreach {nm s} {M5 -1 M6 1} {
    set x [expr {$s*1.75}]
    mos $nm sg13_lv_pmos 1.0 0.13 2 $x $y5
    foreach i {0 1} {gc [gate $x 2 0.13 $i] 0.13 [expr {$y5+0.5}] [expr {$y5+0.72}]}
    r metal1 [expr {$s*2.22}] [expr {$y3-1.585}] [expr {$s*0.85}] [expr {$y3-0.615}]
    foreach k {0 2} {s1 [col $x 2 0.13 $k] $y5 [expr {$y5-0.85}]}
}
# op, on: middle columns joined N to P on M2, crossed over on M3 tracks of equal length
set yc1 [expr {$y3 - 0.85}]
set yc2 [expr {$y3 - 1.36}]
s2 -1.75 [expr {$y3}] [expr {$y5-0.95}]
s2 1.75 [expr {$y3}] [expr {$y5-0.95}]
# each crosses high (yc1) on its own side and low (yc2) on the other, so op and on see the NMOS
# and PMOS rows alike; on steps down on M3 at x = 0, op crosses under it on an M2 jumper
foreach s {-1 1} {
    v23 [expr {$s*1.75}] $yc1 h
    h metal3 $yc1 [expr {$s*1.9}] [expr {$s*0.55}] 0.3
    h metal3 $yc2 [expr {-$s*0.4}] [expr {-$s*1.2}] 0.3
    v13 [expr {-$s*1.05}] $yc2 h
    r metal2 [expr {-$s*1.2}] [expr {$yc2-0.25}] [expr {-$s*0.9}] [expr {$yc2+0.25}]
}
# op (left high to right low): jumper
v23 -0.55 $yc1 v h
v23 0.55 $yc2 v h
v metal2 -0.55 $yc2 $yc1
h metal2 $yc2 -0.65 0.65
# on (right high to left low): step
h metal3 $yc1 0.55 -0.15 0.3
v metal3 0 [expr {$yc2-0.15}] [expr {$yc1+0.15}] 0.3
h metal3 $yc2 0.15 -0.4 0.3

# precharge PMOS: XM7 (op), XM9 (xp) left; XM8 (on), XM10 (xn) right; gates on ckb
foreach {nm x} {M7 -3.2 M9 -4.4 M8 3.2 M10 4.4} {
    mos $nm sg13_lv_pmos 0.5 0.13 1 $x $y5
    gc $x 0.13 [expr {$y5+0.25}] [expr {$y5+0.47}]
}
foreach s {-1 1} {
    h metal1 [expr {$y5+0.47}] [expr {$s*6.1}] [expr {$s*2.985}] 0.21
    v12 [expr {$s*6.0}] [expr {$y5+0.47}]
    # vdd columns
    foreach x {3.455 4.655} {
        s1 [expr {$s*$x}] $y5 [expr {$y5-0.85}]
        s2 [expr {$s*$x}] $y5 [expr {$y5+0.65}]
    }
    # op / on to XM7 / XM8
    s2 [expr {$s*2.945}] [expr {$y5+0.1}] [expr {$y5-0.95}]
    h metal2 [expr {$y5-0.85}] [expr {$s*3.045}] [expr {$s*1.65}] 0.2
    # xp / xn to XM9 / XM10
    s2 [expr {$s*4.145}] [expr {$y5-0.1}] [expr {$ylo+0.15}]
    v23 [expr {$s*4.145}] $ylo
}
# core n-well, tap and vdd rail
r nwell -5.3 [expr {$y5-1.45}] 5.3 [expr {$y5+0.81}]
tap n -5.0 5.0 [expr {$y5-1.0}]
h metal1 [expr {$y5-1.0}] -12.9 12.9 0.4

# ================= digital row =================
# Mirrored about the axis: G_r (ready NAND) on it; G_x | G_y (latch NANDs) and G_b | G_q (output
# NORs) as mirror pairs, so op/on, x/y and q/qb see the same wiring and neighbours. Clock buffer
# G_ck at the far left, clear buffers G_c1, G_c2 at the far right (clri feeds both NORs).
# Order: G_ck | G_b | G_x | G_r | G_y | G_q | G_c2 G_c1
set yNb 2.2 ;# NMOS diffusion bottom
set yPt 6.8 ;# PMOS diffusion top
set L1 3.42 ;# gate pad levels (M1)
set L2 3.84
set L3 4.35 ;# NOR logic input bar (M1)
set yo 4.35 ;# output M2 level
# M3 tracks in the channel above the row
# rdy runs on two tracks that flank x and y, so the two latch nodes see the same neighbours
set tck 8.3; set tcl 8.82; set trd 9.34; set tx 9.86; set ty 10.38; set trd2 10.9
# one gate: N and P devices on one centre with continuous poly
proc dgate {nm x nfn wn nfp wp} {
    global yNb yPt
    if {$nfn > 0} {mos ${nm}n sg13_lv_nmos $wn 0.13 $nfn $x [expr {$yNb + $wn/2.0}]}
    mos ${nm}p sg13_lv_pmos $wp 0.13 $nfp $x [expr {$yPt - $wp/2.0}]
}
proc dpoly {gx wn wp} {
    global yNb yPt
    r poly [expr {$gx-0.065}] [expr {$yNb+$wn}] [expr {$gx+0.065}] [expr {$yPt-$wp}]
}
proc dpad {gx wn L} {global yNb; gc $gx 0.13 [expr {$yNb+$wn}] $L}
# gate contact without its M1 pad (the M1 bar over it is drawn by the caller)
proc dcont {gx L} {
    r poly [expr {$gx-0.15}] [expr {$L-0.15}] [expr {$gx+0.15}] [expr {$L+0.15}]
    r polycont [expr {$gx-0.08}] [expr {$L-0.08}] [expr {$gx+0.08}] [expr {$L+0.08}]
}
proc ntop {x wn} {global yNb; expr {$yNb + $wn/2.0}}
# N column to vss rail (M1, M2) ; P column to vdd rail (M1); columns to the output level (M2)
proc nvss {x wn} {global yNb; s1 $x [expr {$yNb+$wn/2.0}] 1.4; s2 $x [expr {$yNb+$wn/2.0}] 1.5}
proc pvdd {x wp} {global yPt; s1 $x [expr {$yPt-$wp/2.0}] 7.3}
proc nout {x wn} {global yNb yo; s2 $x [expr {$yNb+$wn/2.0}] [expr {$yo+0.1}]}
proc pout {x wp} {global yPt yo; s2 $x [expr {$yPt-$wp/2.0}] [expr {$yo-0.1}]}
# riser: M1 stub end at (x, y) up (or down) on M2 to an M3 track at yt
proc riser {x y yt} {
    v12 $x $y h v
    if {$yt > $y} {s2 $x [expr {$y-0.15}] [expr {$yt+0.15}]} else {s2 $x [expr {$yt-0.15}] [expr {$y+0.15}]}
    v23 $x $yt
}

# G_r on the axis: rdy = NAND(op, on); N [rdy a1 vss], P 2 x 2 um [rdy vdd rdy]; op finger left,
# on finger right, both contacted at L1 with M1 bars that leave outwards
dgate Gr 0 2 1.0 2 2.0
foreach s {-1 1} {
    set gx [expr {$s*0.255}]
    dpoly $gx 1.0 2.0
    r poly [expr {$gx-0.065}] [expr {$yNb+1.0}] [expr {$gx+0.065}] $L1
    dcont $gx $L1
    pout [expr {$s*0.51}] 2.0
    # rdy rises on both P columns (the middle column carries vdd on M2 in the device)
    s2 [expr {$s*0.51}] [expr {$yPt-1.0}] [expr {$trd2+0.15}]
    v23 [expr {$s*0.51}] $trd
    v23 [expr {$s*0.51}] $trd2
}
pvdd 0 2.0
nout -0.51 1.0
nvss 0.51 1.0
# the rdy M2 of the P column comes down across the on bar as the N rdy column crosses the op bar
r metal2 0.41 3.37 0.61 $yo
h metal2 $yo -0.61 0.61 0.3

# G_x (s = -1) and G_y (s = 1), mirrored: x = NAND(rdy, y, op), y = NAND(rdy, x, on).
# Columns from the outside in: N [out n1 n2 vss], P [out vdd out vdd]; fingers from the outside
# in: rdy (L1), other latch node (L2), op / on (L1).
# Risers in the outer gap: A (rdy, 4.4), B (other latch node, 4.9); the output rises on column 0.
foreach {s nm tout tin} [list -1 Gx $tx $ty 1 Gy $ty $tx] {
    set x [expr {$s*3.165}]
    dgate $nm $x 3 1.0 3 1.0
    set c0 [expr {$s*3.93}]; set c2 [expr {$s*2.91}]; set c3 [expr {$s*2.4}]
    set g0 [expr {$s*3.675}]; set g1 [expr {$s*3.165}]; set g2 [expr {$s*2.655}]
    foreach gx [list $g0 $g1 $g2] {dpoly $gx 1.0 1.0}
    dpad $g0 1.0 $L1
    dpad $g1 1.0 $L2
    dpad $g2 1.0 $L1
    nvss $c3 1.0
    foreach c [list [expr {$s*3.42}] $c3] {pvdd $c 1.0}
    nout $c0 1.0
    pout $c2 1.0
    h metal2 $yo [expr {min($c0,$c2)-0.1}] [expr {max($c0,$c2)+0.1}] 0.3
    # output up on column 0 to its track
    # (all four x / y risers end at the upper track, so each crosses the other node's track once)
    s2 $c0 [ntop 0 1.0] [expr {$ty+0.15}]
    v23 $c0 $tout
    # rdy (A) and the other latch node (B)
    h metal1 $L1 $g0 [expr {$s*4.4}] 0.21
    riser [expr {$s*4.4}] $L1 $trd2
    v23 [expr {$s*4.4}] $trd
    h metal1 $L2 $g1 [expr {$s*4.9}] 0.21
    riser [expr {$s*4.9}] $L2 $tin
    s2 [expr {$s*4.9}] $tin [expr {$ty+0.15}]
    # op / on: finger 2 to the G_r finger, riser at 1.75 straight up to the latch
    h metal1 $L1 [expr {$g2-$s*0.215}] [expr {$s*0.125}] 0.21
    v12 [expr {$s*1.75}] $L1 h v
    s2 [expr {$s*1.75}] [expr {$L1-0.15}] [expr {$y5-0.9}]
    # output to the NOR's logic input bar (L3)
    v12 $c0 $L3 h v
    h metal1 $L3 $c0 [expr {$s*5.6}] 0.21
}

# G_b (s = -1) and G_q (s = 1): qb = NOR(x, clri), q = NOR(y, clri).
# PMOS 4 x 1.5 um [out p1 vdd p1 out], NMOS 4 x 0.5 um [out vss out vss out]; fingers 0, 3 on the
# latch node (bar at L3, entering from the inside), fingers 1, 2 on clri (bar at L1, leaving outwards).
foreach {s nm} {-1 Gb 1 Gq} {
    set x [expr {$s*6.47}]
    dgate $nm $x 4 0.5 4 1.5
    foreach i {0 1 2 3} {dpoly [gate $x 4 0.13 $i] 0.5 1.5}
    foreach i {0 3} {dpad [gate $x 4 0.13 $i] 0.5 $L3}
    foreach i {1 2} {dpad [gate $x 4 0.13 $i] 0.5 $L1}
    h metal1 $L3 [expr {[gate $x 4 0.13 0]-0.215}] [expr {[gate $x 4 0.13 3]+0.215}] 0.21
    foreach k {1 3} {nvss [col $x 4 0.13 $k] 0.5}
    pvdd $x 1.5
    foreach k {0 2 4} {nout [col $x 4 0.13 $k] 0.5}
    foreach k {0 4} {pout [col $x 4 0.13 $k] 1.5}
    foreach k {1 3} {s2 [col $x 4 0.13 $k] [expr {$yPt-0.75}] [expr {$yPt-1.9}]}
    h metal2 [expr {$yPt-1.8}] [expr {$x-0.61}] [expr {$x+0.61}] 0.2
    # clri bar: fingers 1, 2 out to 8.45
    h metal1 $L1 [expr {$s*(6.47-0.255-0.215)}] [expr {$s*8.45}] 0.21
    # output: out to 7.95 and down to its pin
    h metal2 $yo [expr {$s*5.35}] [expr {$s*8.05}] 0.3
    s2 [expr {$s*7.95}] 0.35 [expr {$yo+0.15}]
    v23 [expr {$s*7.95}] 0.5
}
# clri riser on the left (G_b side)
riser -8.45 $L1 $tcl

# G_ck: ckb inverter, PMOS 4 x 2 um (fast rise of ckb), NMOS 1 um under finger 1
set x -9.9
dgate Gck $x 0 0 4 2.0
mos Gckn sg13_lv_nmos 1.0 0.13 1 [expr {$x-0.255}] [ntop 0 1.0]
r poly [expr {$x-0.83}] [expr {$yPt-2.0-0.4}] [expr {$x+0.83}] [expr {$yPt-2.0-0.1}]
foreach i {0 1 2 3} {set gx [gate $x 4 0.13 $i]; r poly [expr {$gx-0.065}] [expr {$yPt-2.2}] [expr {$gx+0.065}] [expr {$yPt-2.0}]}
dpoly [expr {$x-0.255}] 1.0 2.4
dpad [expr {$x-0.255}] 1.0 $L1
h metal1 $L1 -11.53 [expr {$x-0.255}] 0.21
v12 -11.38 $L1 h v
s2 -11.38 0.4 $L1
r metal2 -11.48 0.4 -10.52 0.6
v23 -10.62 0.5
foreach k {0 2 4} {pvdd [col $x 4 0.13 $k] 2.0}
nvss $x 1.0
nout [expr {$x-0.51}] 1.0
foreach k {1 3} {pout [col $x 4 0.13 $k] 2.0}
h metal2 $yo [expr {$x-0.61}] [expr {[col $x 4 0.13 3]+0.1}] 0.3
set xc [col $x 4 0.13 3]
s2 $xc $yo [expr {$tck+0.15}]
v23 $xc $tck

# G_c2: clri = NOT(clrb), output column at 8.45 rises to the clri track and takes the G_q bar
set x 8.705
dgate Gc2 $x 1 1.0 1 2.0
dpoly $x 1.0 2.0
dpad $x 1.0 $L2
nvss [expr {$x+0.255}] 1.0
pvdd [expr {$x+0.255}] 2.0
s2 8.45 [ntop 0 1.0] [expr {$tcl+0.15}]
v23 8.45 $tcl
v12 8.45 $L1 h v
# G_c1: clrb = NOT(clr), output column at 9.75 to the G_c2 gate (L2); clr from the pin at 10.6
set x 10.005
dgate Gc1 $x 1 0.5 1 1.0
dpoly $x 0.5 1.0
dpad $x 0.5 $L1
nvss [expr {$x+0.255}] 0.5
pvdd [expr {$x+0.255}] 1.0
s2 9.75 [ntop 0 0.5] [expr {$yPt-0.5}]
v12 9.75 $L2 h v
h metal1 $L2 8.705 9.75 0.21
h metal1 $L1 $x 10.85 0.21
v12 10.7 $L1 h v
s2 10.7 0.4 $L1
r metal2 10.5 0.4 10.8 0.6
v23 10.6 0.5

# digital wells, taps and rails
r nwell -11.4 4.2 11.0 7.8
tap n -10.5 10.5 7.3
tap p -10.5 10.5 1.4
h metal1 7.3 -12.9 12.9 0.4
h metal1 1.4 -12.5 12.5 0.4

# M3 tracks over the digital row
h metal3 $tck [expr {$xc-0.15}] 6.1 0.3 ;# ckb
h metal3 $tcl -8.6 8.6 0.3 ;# clri
h metal3 $trd -4.55 4.55 0.3 ;# rdy
h metal3 $trd2 -4.55 4.55 0.3 ;# rdy
h metal3 $tx -4.08 5.05 0.3 ;# x
h metal3 $ty -5.05 4.08 0.3 ;# y
# core to tracks: ckb trunks
foreach x {-6.0 6.0} {s2 $x [expr {$tck-0.15}] [expr {$yk+0.45}]; v23 $x $tck}

# ================= input filters =================
# rppd 0.5 x 39.1 um folded into three equal 13.03 um segments per side (series, merged by LVS)
set yr 18.2
set lseg 13.03
set ye [expr {$lseg/2.0 + 0.28}]
foreach {s} {-1 1} {
    foreach {k x} {1 9.4 2 8.2 3 7.0} {
        set nm [expr {$s < 0 ? "Rf1$k" : "Rf2$k"}]
        set p [sg13g2::rppd_defaults]
        dict set p w 0.5; dict set p l $lseg; dict set p bar 0; dict set p guard 0
        box values -100 -100 -100 -100
        magic::gencell sg13g2::rppd $nm {*}$p
        select cell $nm
        set b [box values]
        move to [expr {$s*$x - ([lindex $b 2]-[lindex $b 0])/2.0}] [expr {$yr - ([lindex $b 3]-[lindex $b 1])/2.0}]
        select clear
    }
    foreach x {9.4 8.2 7.0} {
        foreach y [list [expr {$yr+$ye}] [expr {$yr-$ye}]] {r metal2 [expr {$s*$x-0.18}] [expr {$y-0.25}] [expr {$s*$x+0.18}] [expr {$y+0.25}]}
    }
    # links: 1-2 at the top, 2-3 at the bottom
    h metal1 [expr {$yr+$ye}] [expr {$s*9.4}] [expr {$s*8.2}] 0.26
    h metal1 [expr {$yr-$ye}] [expr {$s*8.2}] [expr {$s*7.0}] 0.26
    # outer end to the pin: M3 jog, M2 down the edge
    v23 [expr {$s*9.4}] [expr {$yr-$ye}] h
    h metal3 [expr {$yr-$ye}] [expr {$s*9.25}] [expr {$s*11.99}] 0.3
    v23 [expr {$s*11.84}] [expr {$yr-$ye}] v h
    s2 [expr {$s*11.84}] 0.35 [expr {$yr-$ye}]
    v23 [expr {$s*11.84}] 0.5
    # inner end: down to the gate bar (ip at ya on the left, in at yb on the right)
    set yg $ya
    s2 [expr {$s*7.0}] [expr {$yg-0.15}] [expr {$yr+$ye}]
    v12 [expr {$s*7.0}] $yg h
}

# Magic writes no EXTBlock (111/0) for rppd: give it as mask hints, one block over each side's
# three segments (the resistor poly grown by 0.18 um), in internal units (5 nm). Magic 8.3.629
# saves MASKHINTS properties without their values, so they are written into the .mag at the end.
set eh {}
foreach s {-1 1} {
    set xa [expr {round(200*$s*(7.0-0.43))}]; set xb [expr {round(200*$s*(9.4+0.43))}]
    lappend eh [expr {min($xa,$xb)}] [expr {round(200*($yr-$lseg/2.0-0.61))}] [expr {max($xa,$xb)}] [expr {round(200*($yr+$lseg/2.0+0.61))}]
}
property MASKHINTS_EXTBLOCK $eh

# MIM caps 6 x 6 um over the core, bottom plate (M5) on vss, top plate to the resistor's inner end
set yc 20.3
foreach {nm s} {Cf1 -1 Cf2 1} {
    set p [sg13g2::cap_cmim_defaults]
    dict set p w 6.0; dict set p l 6.0
    box values -100 -100 -100 -100
    magic::gencell sg13g2::cap_cmim $nm {*}$p
    select cell $nm
    set b [box values]
    move to [expr {$s*3.8 - ([lindex $b 2]-[lindex $b 0])/2.0}] [expr {$yc - ([lindex $b 3]-[lindex $b 1])/2.0}]
    select clear
    # top plate: TopMetal1 tab and via stack down to the resistor end (M3..M5 pads)
    set xs [expr {$s*7.0}]
    set ys [expr {$yr+$ye}]
    v23 $xs $ys
    r metal3 [expr {$xs-0.2}] [expr {$ys-0.2}] [expr {$xs+0.2}] [expr {$ys+0.2}]
    r metal4 [expr {$xs-0.2}] [expr {$ys-0.2}] [expr {$xs+0.2}] [expr {$ys+0.2}]
    r via3 [expr {$xs-0.1}] [expr {$ys-0.1}] [expr {$xs+0.1}] [expr {$ys+0.1}]
    r metal5 [expr {$xs-0.4}] [expr {$ys-0.4}] [expr {$xs+0.4}] [expr {$ys+0.4}]
    r via4 [expr {$xs-0.1}] [expr {$ys-0.1}] [expr {$xs+0.1}] [expr {$ys+0.1}]
    r via5 [expr {$xs-0.31}] [expr {$ys-0.31}] [expr {$xs+0.31}] [expr {$ys+0.31}]
    r metal6 [expr {$s*7.82}] 21.0 [expr {$s*4.5}] [expr {$ys+0.63}]
    # bottom plate to the vss bar
    set xv [expr {$s*4.6}]
    r metal4 [expr {$xv-0.2}] 19.9 [expr {$xv+0.2}] 20.3
    r via3 [expr {$xv-0.1}] 20.0 [expr {$xv+0.1}] 20.2
    r via4 [expr {$xv-0.1}] 20.0 [expr {$xv+0.1}] 20.2
}

# ================= supplies =================
foreach s {-1 1} {
    # vss: core bar (M3) to the digital rail through an edge strap (M2)
    h metal3 20.1 [expr {$s*12.35}] [expr {$s*4.01}] 0.3
    s2 [expr {$s*12.25}] 1.25 20.25
    v12 [expr {$s*12.25}] 1.4
    v23 [expr {$s*12.25}] 20.1
    # vdd: digital rail to the core rail through an edge strap (M2)
    s2 [expr {$s*12.66}] 7.15 [expr {$y5 - 0.85}]
    v12 [expr {$s*12.66}] 7.3
    v12 [expr {$s*12.66}] [expr {$y5-1.0}]
}

# ================= pins =================
# bottom edge: inp, inn (symmetric), clk, clr, q, vss; left edge: vdd; right edge: qb
pin inp 1 -12.34 0 -11.34 1.0
pin inn 2 11.34 0 12.34 1.0
pin clk 3 -11.12 0 -10.12 1.0
pin clr 4 10.1 0 11.1 1.0
pin q 5 7.45 0 8.45 1.0
pin qb 6 -8.45 0 -7.45 1.0
pin vdd 7 -13.0 6.3 -12.0 8.3
v23 -12.66 7.3
v13 0 1.4
r metal2 -0.15 1.15 0.15 1.65
pin vss 8 -1.0 0 1.0 1.6

select top cell
writeall force
set f [open comparator.mag r]; set t [read $f]; close $f
set t [string map [list "string MASKHINTS_EXTBLOCK\n" "string MASKHINTS_EXTBLOCK $eh\n"] $t]
set f [open comparator.mag w]; puts -nonewline $f $t; close $f
quit -noprompt
