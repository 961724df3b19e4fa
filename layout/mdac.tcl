# mdac: 1.5-bit flip-around MDAC (xschem/mdac.sch), drawn from the kit's generators.
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/mdac.tcl
# Units are um. Wiring on Metal1..Metal3; Metal4 only as via pads of the MIM stacks; MIMs on Metal5/TopMetal1.
# Rows, from the bottom: summing-node switches, capacitor array, reference switches, logic (buffers and
# enables), the four bootstrapped switches (one proc, bgroup) under their 10 x 10 um MIMs.

set root [pwd]
file mkdir build/layout/mdac
cd build/layout/mdac
foreach f [glob -nocomplain *.mag] {file delete $f}
load mdac -silent
units microns
snap internal
drc off

# ---------------------------------------------------------------- helpers
proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# horizontal / vertical wire of width w centred on a line
proc hw {layer x1 x2 y {w 0.2}} { rect $layer $x1 [expr {$y-$w/2.}] $x2 [expr {$y+$w/2.}] }
proc vw {layer x y1 y2 {w 0.2}} { rect $layer [expr {$x-$w/2.}] $y1 [expr {$x+$w/2.}] $y2 }
# pad of size s centred at x y
proc pad {layer x y s} { rect $layer [expr {$x-$s/2.}] [expr {$y-$s/2.}] [expr {$x+$s/2.}] [expr {$y+$s/2.}] }
# via stack from metal a to metal b (1..5), one cut each, pads large enough for min area
proc vstack {x y a b} {
    for {set m $a} {$m < $b} {incr m} {
        pad via$m $x $y 0.2
        pad [expr {$m == 1 ? "m1" : "m$m"}] $x $y [expr {$m == 1 ? 0.36 : 0.4}]
        pad m[expr {$m+1}] $x $y 0.4
    }
}
# TopVia1 between Metal5 and TopMetal1
proc tv1 {x y} { pad m5 $x $y 0.8; pad via5 $x $y 0.62; pad m6 $x $y 1.7 }

# device from a kit generator, origin at x y; one definition per parameter set
array set defs {}
proc dev {name type x y args} {
    global defs
    set p [sg13g2::${type}_defaults]
    foreach {k v} $args {dict set p $k $v}
    set key "$type $args"
    if {![info exists defs($key)]} {
        box values 0 0 0 0
        magic::gencell sg13g2::$type $name {*}$p
        set defs($key) [instance list celldef $name]
        select cell $name
        delete
    }
    select clear
    box values 0 0 0 0
    getcell $defs($key) child 0 0 parent $x $y
    identify $name
    select clear
}


# MOS in a row: NMOS by the top of its diffusion (gate contacts above it), PMOS by the bottom of its
# diffusion (gate contacts below it); source/drain on Metal1 only, so Metal2 is free over the devices
proc nmos {name x yt w l nf {cov 100}} {
    dev $name sg13_lv_nmos $x [expr {$yt + 0.095 - $w/2.}] w $w l $l nf $nf topc 1 botc 0 viagate 0 viasrc 0 viadrn 0 diffcov $cov
}
proc pmos {name x yb w l nf {cov 100}} {
    dev $name sg13_lv_pmos $x [expr {$yb - 0.095 + $w/2.}] w $w l $l nf $nf topc 0 botc 1 viagate 0 viasrc 0 viadrn 0 diffcov $cov
}
# x of source/drain i (0..nf) and of gate i (0..nf-1)
proc sdx {x l nf i} { expr {$x + ($i - $nf/2.)*($l+0.38)} }
proc gtx {x l nf i} { expr {$x + ($i - ($nf-1)/2.)*($l+0.38)} }
# source/drain to a Metal3 track: via1 at the diffusion centre, Metal2 up or down to the track
proc sd2t {x yc ytrk} {
    set s [expr {$ytrk > $yc ? 1 : -1}]
    rect m1 [expr {$x-0.15}] [expr {$yc+$s*0.3}] [expr {$x+0.15}] [expr {$yc-$s*0.1}]
    pad via1 $x $yc 0.2
    vw m2 $x [expr {$yc-$s*0.15}] [expr {$ytrk+$s*0.2}] 0.22
    pad via2 $x $ytrk 0.2
}
# source/drain down (NMOS) or up (PMOS) to a rail edge on Metal1
proc sd2rail {x yc yr} { rect m1 [expr {$x-0.15}] $yc [expr {$x+0.15}] $yr }
# gate contact(s) joined on Metal1 and led sideways to column xc, at height yg; s = +1 NMOS, -1 PMOS
proc gate2col {gxs yg xc s} {
    set xl [expr {min([lindex $gxs 0],$xc)-0.13}]
    set xr [expr {max([lindex $gxs end],$xc)+0.15}]
    rect m1 $xl [expr {$yg-0.1}] $xr [expr {$yg+0.1}]
    rect m1 [expr {$xc-0.15}] [expr {$yg-0.2}] [expr {$xc+0.15}] [expr {$yg+0.2}]
    pad via1 $xc $yg 0.2
}
# Metal2 column from a via1 at x y1 to a Metal3 track at y2
proc col2t {x y1 y2} {
    set s [expr {$y2 > $y1 ? 1 : -1}]
    vw m2 $x [expr {$y1-$s*0.15}] [expr {$y2+$s*0.2}] 0.22
    pad via2 $x $y2 0.2
}
# Metal3 track
proc trk {x1 x2 y} { hw m3 [expr {min($x1,$x2)-0.2}] [expr {max($x1,$x2)+0.2}] $y 0.3 }
# substrate and well ties under the rails
proc ptap {x1 x2 yc} {
    rect psc $x1 [expr {$yc-0.08}] $x2 [expr {$yc+0.08}]
    rect psd [expr {$x1-0.07}] [expr {$yc-0.15}] [expr {$x2+0.07}] [expr {$yc+0.15}]
}
proc ntap {x1 x2 yc} {
    rect nsc $x1 [expr {$yc-0.08}] $x2 [expr {$yc+0.08}]
    rect nsd [expr {$x1-0.07}] [expr {$yc-0.15}] [expr {$x2+0.07}] [expr {$yc+0.15}]
}
# row frame: vss rail (y0..y0+0.6) with ptap, vdd rail (yv..yv+0.6) with ntap, nwell from ynw
proc rails {x1 x2 y0 yv ynw} {
    rect m1 $x1 $y0 $x2 [expr {$y0+0.6}]
    ptap [expr {$x1+0.3}] [expr {$x2-0.3}] [expr {$y0+0.3}]
    rect nwell [expr {$x1-0.3}] $ynw [expr {$x2+0.3}] [expr {$yv+1.0}]
    rect m1 $x1 $yv $x2 [expr {$yv+0.6}]
    ntap [expr {$x1+0.3}] [expr {$x2-0.3}] [expr {$yv+0.3}]
}

# labelled Metal3 pin on the cell edge
proc pin {name idx x1 y1 x2 y2} {
    rect m3 $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c m3
    port make $idx
}

# ---------------------------------------------------------------- capacitor array
# Common centroid, two rows of four in a ring of dummies (6 x 4 sites):
#   row 2: csa cfb cfb csb      row 1: csb cfb cfb csa
# Every unit gets the same plate wiring: a TopMetal1 band as tall as its contact to both pitch edges
# and one TopMetal1 trunk along one side (the trunks run in the gaps csa|cfb and cfb|csb, so each
# unit has exactly one trunk beside it); its bottom plate goes down a Metal5-4-3 stack at the
# same spot (mirrored between the rows) to its own Metal3 line. The Metal5 bottom plates shield
# sum (top plates, TopMetal1) from all Metal1..3 wiring below.
set PX 10.5 ; set PY 10.0
set AX 20.0 ; set AY 20.0
proc ux {c} { global AX PX; expr {$AX + $c*$PX} }
proc uy {r} { global AY PY; expr {$AY + $r*$PY} }
set units {1,1 csb XCs3 2,1 cfb XCf1 3,1 cfb XCf2 4,1 csa XCs1 1,2 csa XCs2 2,2 cfb XCf3 3,2 cfb XCf4 4,2 csb XCs4}
foreach {cr net nm} $units { set un($cr) $net ; set unm($cr) $nm }
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        set x [ux $c] ; set y [uy $r]
        if {[info exists un($c,$r)]} {
            dev $unm($c,$r) cap_cmim $x $y w 7 l 7
        } else {
            # dummy: narrow top contact (room for the vss tie), both plates on vss
            dev Cdum_${c}_${r} cap_cmim $x $y w 7 l 7 ccov 40
        }
    }
}

# top plates: a bar through each active unit, two trunks, a bar under the array to one stack
foreach r {1 2} {
    hw m6 [expr {[ux 1]-$PX/2}] [expr {[ux 4]+$PX/2}] [uy $r] 6.6
}
set SUMBAR [expr {[uy 0] - 8.6}]
foreach g {1.5 3.5} {
    set x [expr {$AX + $g*$PX}]
    vw m6 $x [expr {$SUMBAR-1.0}] [expr {[uy 3]+4.1}] 1.64
}
hw m6 [expr {$AX+1.5*$PX-0.82}] [expr {$AX+3.5*$PX+0.82}] $SUMBAR 2.0
set SUMX [expr {$AX + 2.5*$PX}]
tv1 $SUMX $SUMBAR
vstack $SUMX $SUMBAR 3 5

# bottom plates: Metal5-4-3 stack under the plate, Metal3 line per unit through the whole array
set ytop [expr {[uy 3]+4.1}]
set ybot [expr {[uy 0]-4.1}]
foreach {cr net nm} $units {
    lassign [split $cr ,] c r
    set dx [expr {$r == 1 ? -1.2 : 1.2}]
    set x [expr {[ux $c]+$dx}]
    vstack $x [uy $r] 3 5
    vw m3 $x $ybot $ytop 0.4
}

# dummies: Metal5 plates joined in a ring; each top plate tied by TopMetal1 to TopVia1 on a Metal5 tab
for {set r 0} {$r < 4} {incr r} {
    for {set c 0} {$c < 6} {incr c} {
        if {[info exists un($c,$r)]} continue
        set x [ux $c] ; set y [uy $r]
        if {$r == 0 || $r == 3} {
            set s [expr {$r == 0 ? -1 : 1}]
            rect m5 [expr {$x-1.0}] [expr {$y+$s*4.0}] [expr {$x+1.0}] [expr {$y+$s*5.9}]
            rect m6 [expr {$x-0.85}] [expr {$y+$s*3.0}] [expr {$x+0.85}] [expr {$y+$s*5.9}]
            tv1 $x [expr {$y+$s*5.05}]
        } else {
            set s [expr {$c == 0 ? -1 : 1}]
            rect m5 [expr {$x+$s*4.0}] [expr {$y-1.0}] [expr {$x+$s*5.9}] [expr {$y+1.0}]
            rect m6 [expr {$x+$s*1.0}] [expr {$y-0.85}] [expr {$x+$s*5.9}] [expr {$y+0.85}]
            tv1 [expr {$x+$s*5.05}] $y
        }
    }
}
foreach r {0 3} {
    hw m5 [ux 0] [ux 5] [uy $r] 2.0
}
foreach c {0 5} {
    vw m5 [ux $c] [uy 0] [uy 3] 2.0
}
# ring to the vss Metal3 lines under the outer columns
foreach c {0 5} {
    foreach r {0 1 2 3} { vstack [ux $c] [uy $r] 3 5 }
    vw m3 [ux $c] [expr {[uy 0]-4.1}] [expr {[uy 3]+4.1}] 2.0
}

# sum pin: straight down from the stack to the bottom edge
vw m3 $SUMX 0 $SUMBAR 1.0
pin sum 5 [expr {$SUMX-0.5}] 0 [expr {$SUMX+0.5}] 1.0


# ---------------------------------------------------------------- summing-node switches (bottom band)
# Right of the sum line, away from the array; vf arrives from the right on Metal3 along the bottom
# edge and on an upper track, so sum and vf meet only at the switch diffusions.
set B0 1.2 ; set BNT 3.9 ; set BPB 5.2 ; set BV 8.8
rails 47.4 57.4 $B0 $BV [expr {$BNT+0.65}]
set xa 48.6 ; set xb 51.4 ; set xi6 54.0 ; set xi5 55.8
nmos XMsum4 $xa $BNT 0.5 0.13 2
pmos XMsum3 $xa $BPB 1.5 0.13 2
# Msum1/2 drawn by hand as the kit's two-finger cell (diffusion, gates, gate contacts on the row's
# inner side), but with staggered contacts: sum's (outer) at the far end of the diffusion, vf's (middle)
# at the near end, so no sum strip faces a vf strip across a gate (sum-vf adds to Cf).
# s = 1: NMOS by the top of its diffusion y0; s = -1: PMOS by its bottom; c: contact length
proc swfet {dt x y0 w s c} {
    set ye [expr {$y0 - $s*$w}]
    rect ${dt}diff [expr {$x-0.66}] [expr {min($y0,$ye)}] [expr {$x+0.66}] [expr {max($y0,$ye)}]
    foreach g {-0.255 0.255} {
        set xg [expr {$x+$g}]
        rect poly [expr {$xg-0.065}] [expr {$ye-$s*0.18}] [expr {$xg+0.065}] [expr {$y0+$s*0.07}]
        rect poly [expr {$xg-0.15}] [expr {$y0+$s*0.07}] [expr {$xg+0.15}] [expr {$y0+$s*0.37}]
        rect polycont [expr {$xg-0.08}] [expr {$y0+$s*0.14}] [expr {$xg+0.08}] [expr {$y0+$s*0.30}]
        rect m1 [expr {$xg-0.13}] [expr {$y0+$s*0.14}] [expr {$xg+0.13}] [expr {$y0+$s*0.30}]
    }
    foreach {dx ya yb} [list -0.51 [expr {$ye+$s*0.07}] [expr {$ye+$s*(0.07+$c)}] \
                              0.51 [expr {$ye+$s*0.07}] [expr {$ye+$s*(0.07+$c)}] \
                              0 [expr {$y0-$s*0.07}] [expr {$y0-$s*(0.07+$c)}]] {
        rect ${dt}diffc [expr {$x+$dx-0.08}] [expr {min($ya,$yb)}] [expr {$x+$dx+0.08}] [expr {max($ya,$yb)}]
        rect m1 [expr {$x+$dx-0.13}] [expr {min($ya,$yb)}] [expr {$x+$dx+0.13}] [expr {max($ya,$yb)}]
    }
}
swfet n $xb $BNT 1.0 1 0.3
swfet p $xb $BPB 3.0 -1 1.0
nmos XMi6n $xi6 $BNT 1.48 0.13 1
pmos XMi6p $xi6 $BPB 2.24 0.13 1
nmos XMi5n $xi5 $BNT 0.74 0.13 1
pmos XMi5p $xi5 $BPB 1.12 0.13 1
# tracks: below pseb 2.2, sum 2.75 (short drops), psei 3.3; above psei 7.6, pseb 8.15, sum 8.7 (over the rail)
set tSn 2.75 ; set tBn 2.2 ; set tIn 3.3 ; set tIp 7.6 ; set tBp 8.15 ; set tSp 8.7
# sum diffusions
foreach i {0 1 2} { sd2t [sdx $xa 0.13 2 $i] [expr {$BNT-0.25}] $tSn ; sd2t [sdx $xa 0.13 2 $i] [expr {$BPB+0.75}] $tSp }
# Msum1/2: the vias are staggered, sum's at the far ends of its strips (below the NMOS, at the top of
# the PMOS strips), vf's at the near ends of its own, so sum and vf pads and columns never run side by side
foreach i {0 2} {
    set x [sdx $xb 0.13 2 $i]
    vw m1 $x [expr {$BNT-0.7}] [expr {$BNT-1.45}] 0.26
    pad m1 $x [expr {$BNT-1.25}] 0.3 ; rect m1 [expr {$x-0.15}] [expr {$BNT-1.45}] [expr {$x+0.15}] [expr {$BNT-1.05}]
    pad via1 $x [expr {$BNT-1.25}] 0.2
    vw m2 $x [expr {$BNT-1.65}] [expr {$tSn+0.2}] 0.22
    pad via2 $x $tSn 0.2
    rect m1 [expr {$x-0.15}] [expr {$BPB+2.5}] [expr {$x+0.15}] [expr {$BPB+2.9}]
    pad via1 $x [expr {$BPB+2.7}] 0.2
    vw m2 $x [expr {$BPB+2.55}] [expr {$tSp+0.2}] 0.22
    pad via2 $x $tSp 0.2
}
trk $SUMX [sdx $xb 0.13 2 2] $tSn
trk $SUMX [sdx $xb 0.13 2 2] $tSp
# vf: a short Metal2 column between the two middle diffusions, then out to the right on Metal3
# between the rows, down to the bottom edge and along it (the pin), away from sum
rect m1 [expr {$xb-0.15}] [expr {$BNT-0.5}] [expr {$xb+0.15}] [expr {$BNT-0.1}]
pad via1 $xb [expr {$BNT-0.3}] 0.2
rect m1 [expr {$xb-0.15}] [expr {$BPB+0.2}] [expr {$xb+0.15}] [expr {$BPB+0.6}]
pad via1 $xb [expr {$BPB+0.4}] 0.2
vw m2 $xb [expr {$BNT-0.45}] [expr {$BPB+0.55}] 0.22
set yvf [expr {($BNT+$BPB)/2.}] ; set xvd 59.0
pad via2 $xb $yvf 0.2
hw m3 [expr {$xb-0.2}] [expr {$xvd+0.15}] $yvf 0.3
vw m3 $xvd 0 [expr {$yvf+0.15}] 0.3
set VFX 61.0
rect m3 [expr {$xvd-0.15}] 0 [expr {$VFX+0.5}] 1.0
pin vf 6 [expr {$VFX-0.5}] 0 [expr {$VFX+0.5}] 1.0
# gates: Msum4 (pseb) and Msum3 (psei) to column xa+1; Msum2 (psei) and Msum1 (pseb) to xb+1
set ca [expr {$xa+1.0}] ; set cb [expr {$xb+1.0}]
gate2col [list [gtx $xa 0.13 2 0] [gtx $xa 0.13 2 1]] [expr {$BNT+0.22}] $ca 1
col2t $ca [expr {$BNT+0.22}] $tBn
gate2col [list [gtx $xa 0.13 2 0] [gtx $xa 0.13 2 1]] [expr {$BPB-0.22}] $ca -1
col2t $ca [expr {$BPB-0.22}] $tIp
gate2col [list [gtx $xb 0.13 2 0] [gtx $xb 0.13 2 1]] [expr {$BNT+0.22}] $cb 1
col2t $cb [expr {$BNT+0.22}] $tIn
gate2col [list [gtx $xb 0.13 2 0] [gtx $xb 0.13 2 1]] [expr {$BPB-0.22}] $cb -1
col2t $cb [expr {$BPB-0.22}] $tBp
# inverters Mi6 (pseb -> psei), Mi5 (pse -> pseb): gates bridged, output column on the drains
foreach {x wn wp out tn tp in tin} [list $xi6 1.48 2.24 psei $tIn $tIp pseb $tBn $xi5 0.74 1.12 pseb $tBn $tBp pse 9.9] {
    set xd [sdx $x 0.13 1 0] ; set xs [sdx $x 0.13 1 1] ; set xc [expr {$x+0.75}]
    sd2rail $xs [expr {$BNT-$wn/2.}] [expr {$B0+0.5}]
    sd2rail $xs [expr {$BPB+$wp/2.}] [expr {$BV+0.1}]
    rect m1 [expr {$x-0.13}] [expr {$BNT+0.12}] [expr {$x+0.13}] [expr {$BPB-0.12}]
    gate2col [list $x] [expr {$BNT+0.65}] $xc 1
    col2t $xc [expr {$BNT+0.65}] $tin
    sd2t $xd [expr {$BNT-$wn/2.}] $tn
    sd2t $xd [expr {$BPB+$wp/2.}] $tp
    vw m2 $xd [expr {min($tn,$BNT-$wn/2.)}] [expr {max($tp,$BPB+$wp/2.)}] 0.22
}
trk $ca [sdx $xi5 0.13 1 0] $tBn
trk $cb [sdx $xi5 0.13 1 0] $tBp
trk $cb [sdx $xi6 0.13 1 0] $tIn
trk $ca [sdx $xi6 0.13 1 0] $tIp


# ---------------------------------------------------------------- bottom-plate nets above the array
# The unit lines (Metal3) rise out of the array; csa joins on Metal2 at 54.9, csb at 55.5, cfb at 56.1.
set W 90.0
foreach {net y} {csa 54.9 csb 55.5 cfb 56.1} {
    set xs {}
    foreach {cr n nm} $units {
        if {$n ne $net} continue
        lassign [split $cr ,] c r
        set x [expr {[ux $c] + ($r == 1 ? -1.2 : 1.2)}]
        lappend xs $x
        vw m3 $x $ytop [expr {$y+0.2}] 0.4
        pad via2 $x $y 0.2
    }
    set xs [lsort -real $xs]
    hw m2 [expr {[lindex $xs 0]-0.2}] [expr {[lindex $xs end]+0.2}] $y 0.3
    set lx($net) $xs
}

# ---------------------------------------------------------------- reference switches (row above the array)
# Each switch sits on one unit line of its plate net, its drain column straight over that line:
# csb|csa on the left to vrefp (pin on the left edge), csa|csb on the right to vrefn (right edge).
# Gate columns and the reference column all leave upwards, away from the array.
set R0 57.0 ; set RNT 60.2 ; set RPB 61.5 ; set RV 64.0
rails 27.6 34.4 $R0 $RV [expr {$RNT+0.65}]
rails 59.6 66.4 $R0 $RV [expr {$RNT+0.65}]
set tref 65.0
foreach {nm x wn wp tgn tgp} [list \
        Md3 [expr {[lindex $lx(csb) 0]+0.255}] 1 2 66.65 67.2 \
        Md1 [expr {[lindex $lx(csa) 0]+0.255}] 1 2 65.55 66.1 \
        Md2 [expr {[lindex $lx(csa) end]+0.255}] 2 1 65.55 66.1 \
        Md4 [expr {[lindex $lx(csb) end]+0.255}] 2 1 66.65 67.2] {
    nmos X${nm}n $x $RNT $wn 0.13 1
    pmos X${nm}p $x $RPB $wp 0.13 1
    set xd [sdx $x 0.13 1 0] ; set xs [sdx $x 0.13 1 1]
    # drain: unit line (Metal3) up to a via2 under the NMOS, Metal2 column through both drains
    set yb [expr {$R0+1.3}]
    vw m3 $xd $ytop [expr {$yb+0.2}] 0.4
    pad via2 $xd $yb 0.2
    foreach yc [list [expr {$RNT-$wn/2.}] [expr {$RPB+$wp/2.}]] {
        rect m1 [expr {$xd-0.15}] [expr {$yc-0.1}] [expr {$xd+0.15}] [expr {$yc+0.1}]
        pad via1 $xd $yc 0.2
    }
    vw m2 $xd [expr {$yb-0.2}] [expr {$RPB+$wp/2.+0.15}] 0.22
    # source: both sources on one column up to the reference track
    foreach yc [list [expr {$RNT-$wn/2.}] [expr {$RPB+$wp/2.}]] {
        rect m1 [expr {$xs-0.15}] [expr {$yc-0.1}] [expr {$xs+0.15}] [expr {$yc+0.1}]
        pad via1 $xs $yc 0.2
    }
    col2t $xs [expr {$RNT-$wn/2.}] $tref
    # gates: NMOS to a column on the left, PMOS to one on the right, both up to their tracks
    gate2col [list $x] [expr {$RNT+0.22}] [expr {$x-0.75}] 1
    col2t [expr {$x-0.75}] [expr {$RNT+0.22}] $tgn
    gate2col [list $x] [expr {$RPB-0.22}] [expr {$x+0.75}] -1
    col2t [expr {$x+0.75}] [expr {$RPB-0.22}] $tgp
    set rx($nm) $x
}
trk 0.2 [expr {$rx(Md1)+0.255}] $tref
trk [expr {$rx(Md2)+0.255}] [expr {$W-0.2}] $tref
# gate tracks (ap, apb, bp, bpb left; an, anb, bn, bnb right), met by the enable gates' outputs
set GL 11.6 ; set GR 71.6
trk $GL [expr {$rx(Md1)-0.75}] 65.55 ; trk $GL [expr {$rx(Md1)+0.75}] 66.1
trk $GL [expr {$rx(Md3)-0.75}] 66.65 ; trk $GL [expr {$rx(Md3)+0.75}] 67.2
trk [expr {$rx(Md2)-0.75}] $GR 65.55 ; trk [expr {$rx(Md2)+0.75}] $GR 66.1
trk [expr {$rx(Md4)-0.75}] $GR 66.65 ; trk [expr {$rx(Md4)+0.75}] $GR 67.2
pin vrefp 7 0 [expr {$tref-0.5}] 1.0 [expr {$tref+0.5}]
pin vrefn 8 [expr {$W-1.0}] [expr {$tref-0.5}] $W [expr {$tref+0.5}]


# ---------------------------------------------------------------- upper rows: terminals on tracks
# Every terminal is a via1 and a Metal2 column to a Metal3 track of its net. Columns stand at distinct
# x, tracks at distinct y, so no two nets meet on one layer. TY(band,net) is a track's y, TX(band,net)
# the x of its columns; the tracks are drawn last, from their first column to their last.
array set TY {} ; array set TX {} ; set cols {}
proc col {band net x y} {
    global TY TX cols
    set yt $TY($band,$net)
    set y1 [expr {min($y,$yt)}] ; set y2 [expr {max($y,$yt)}]
    if {$y2-$y1 < 0.4} { set m [expr {($y1+$y2)/2.}] ; set y1 [expr {$m-0.2}] ; set y2 [expr {$m+0.2}] }
    vw m2 $x [expr {$y1-0.15}] [expr {$y2+0.15}] 0.22
    pad via2 $x $yt 0.2
    lappend TX($band,$net) $x
    lappend cols [list $x [expr {$y1-0.15}] [expr {$y2+0.15}] $net]
}
# one column through the tracks of one net in several bands
proc link {net x bands} {
    global TY TX cols
    set ys {}
    foreach b $bands { lappend ys $TY($b,$net) ; pad via2 $x $TY($b,$net) 0.2 ; lappend TX($b,$net) $x }
    set y1 [expr {[tcl::mathfunc::min {*}$ys]-0.15}] ; set y2 [expr {[tcl::mathfunc::max {*}$ys]+0.15}]
    vw m2 $x $y1 $y2 0.22
    lappend cols [list $x $y1 $y2 $net]
}
proc tracks {} {
    global TY TX
    foreach k [array names TX] {
        set xs [lsort -real $TX($k)]
        set x1 [lindex $xs 0] ; set x2 [expr {max([lindex $xs end], $x1+0.3)}]
        hw m3 [expr {$x1-0.2}] [expr {$x2+0.2}] $TY($k) 0.3
    }
}
# report two nets' columns closer than the Metal2 pitch (a drawing mistake, not a rule of the kit)
proc checkcols {} {
    global cols
    set n [llength $cols]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $cols $i] xa a1 a2 na
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $cols $j] xb b1 b2 nb
            if {$na ne $nb && abs($xa-$xb) < 0.43 && $a1 < $b2+0.21 && $b1 < $a2+0.21} {
                puts "CLASH $na x=$xa $a1..$a2 / $nb x=$xb $b1..$b2"
            }
        }
    }
}

# MOS whose terminals go to tracks. t: n (by the top of its diffusion yr) or p (by its bottom);
# nets: sd0 g0 sd1 [g1 sd2]; source/drain to band sb, gates to band gb; vss and vdd on Metal1 to the
# row's rails (RAIL0 = top of the vss rail, RAILV = bottom of the vdd rail); VDD a gate column up to
# the vdd rail; - nothing.
proc mosn {name t x yr w l nets sb gb} {
    global RAIL0 RAILV cols
    set nf [expr {([llength $nets]-1)/2}]
    if {$t eq "n"} { nmos $name $x $yr $w $l $nf } else { pmos $name $x $yr $w $l $nf }
    set s [expr {$t eq "n" ? 1 : -1}]
    set yc [expr {$yr - $s*$w/2.}]
    set pitch [expr {$l+0.38}]
    for {set i 0} {$i < [llength $nets]} {incr i} {
        set net [lindex $nets $i]
        set xi [expr {$x + ($i-$nf)*$pitch/2.}]
        if {$net eq "-"} continue
        if {$i % 2 == 0} {
            if {$net eq "vss"} { rect m1 [expr {$xi-0.15}] $RAIL0 [expr {$xi+0.15}] $yc ; continue }
            if {$net eq "vdd"} { rect m1 [expr {$xi-0.15}] $yc [expr {$xi+0.15}] $RAILV ; continue }
            # via pad away from the gate contacts
            set yv [expr {$yc - $s*0.1}]
            rect m1 [expr {$xi-0.15}] [expr {$yv-0.2}] [expr {$xi+0.15}] [expr {$yv+0.2}]
            pad via1 $xi $yv 0.2
            col $sb $net $xi $yv
        } else {
            set yg [expr {$yr + $s*0.29}]
            rect m1 [expr {$xi-0.15}] [expr {$yg-0.15}] [expr {$xi+0.15}] [expr {$yg+0.15}]
            pad via1 $xi $yg 0.2
            if {$net eq "VDD"} {
                vw m2 $xi [expr {$yg-0.15}] [expr {$RAILV+0.45}] 0.22
                pad via1 $xi [expr {$RAILV+0.3}] 0.2
                lappend cols [list $xi [expr {$yg-0.15}] [expr {$RAILV+0.45}] vdd]
            } else { col $gb $net $xi $yg }
        }
    }
}
# inverter: NMOS (top yN) and PMOS (bottom yP) on one x, gates bridged on Metal1, drains on one Metal2
# column; d = -1 puts the drain left of the gate and the input stub (height YS) right, +1 mirrors.
# outs: bands whose track of net out the drain column reaches.
proc inv {name x wn wp l d in out outs} {
    global yN yP RAIL0 RAILV YS cols
    nmos ${name}n $x $yN $wn $l 1 ; pmos ${name}p $x $yP $wp $l 1
    set h [expr {($l+0.38)/2.}]
    set xd [expr {$x+$d*$h}] ; set xs [expr {$x-$d*$h}]
    set ycn [expr {$yN-$wn/2.}] ; set ycp [expr {$yP+$wp/2.}]
    rect m1 [expr {$x-0.13}] [expr {$yN+0.12}] [expr {$x+0.13}] [expr {$yP-0.12}]
    rect m1 [expr {$xs-0.15}] $RAIL0 [expr {$xs+0.15}] $ycn
    rect m1 [expr {$xs-0.15}] $ycp [expr {$xs+0.15}] $RAILV
    rect m1 [expr {$xd-0.15}] [expr {$ycn-0.3}] [expr {$xd+0.15}] [expr {$ycn+0.1}]
    pad via1 $xd [expr {$ycn-0.1}] 0.2
    rect m1 [expr {$xd-0.15}] [expr {$ycp-0.1}] [expr {$xd+0.15}] [expr {$ycp+0.3}]
    pad via1 $xd [expr {$ycp+0.1}] 0.2
    vw m2 $xd [expr {$ycn-0.25}] [expr {$ycp+0.25}] 0.22
    lappend cols [list $xd [expr {$ycn-0.25}] [expr {$ycp+0.25}] $out]
    foreach b $outs { col $b $out $xd [expr {$ycn-0.1}] }
    if {$in ne ""} {
        set xc [expr {$x-$d*($h+0.45)}]
        hw m1 $x $xc $YS 0.2
        pad m1 $xc $YS 0.3
        pad via1 $xc $YS 0.2
        col G $in $xc $YS
    }
}
# two-input NAND (Mg13..Mg23): series NMOS out-in1-nd-in2-vss and parallel PMOS as two-finger devices
proc nand {name x in1 in2 out outs} {
    global yN yP RAIL0 RAILV YS cols
    nmos ${name}n $x $yN 1.48 0.13 2 ; pmos ${name}p $x $yP 1.12 0.13 2
    set ycn [expr {$yN-0.74}] ; set ycp [expr {$yP+0.56}]
    foreach g {-0.255 0.255} {
        rect m1 [expr {$x+$g-0.13}] [expr {$yN+0.12}] [expr {$x+$g+0.13}] [expr {$yP-0.12}]
    }
    rect m1 [expr {$x+0.36}] $RAIL0 [expr {$x+0.66}] $ycn
    foreach dx {-0.51 0.51} { rect m1 [expr {$x+$dx-0.15}] $ycp [expr {$x+$dx+0.15}] $RAILV }
    # output: NMOS drain (left) and PMOS middle joined by a Metal2 L
    set xo [expr {$x-0.51}]
    rect m1 [expr {$xo-0.15}] [expr {$ycn-0.3}] [expr {$xo+0.15}] [expr {$ycn+0.1}]
    pad via1 $xo [expr {$ycn-0.1}] 0.2
    rect m1 [expr {$x-0.15}] [expr {$ycp-0.1}] [expr {$x+0.15}] [expr {$ycp+0.3}]
    pad via1 $x [expr {$ycp+0.1}] 0.2
    vw m2 $xo [expr {$ycn-0.25}] [expr {$YS+0.11}] 0.22
    hw m2 [expr {$xo-0.11}] [expr {$x+0.11}] $YS 0.22
    vw m2 $x [expr {$YS-0.11}] [expr {$ycp+0.25}] 0.22
    lappend cols [list $xo [expr {$ycn-0.25}] [expr {$YS+0.11}] $out] [list $x [expr {$YS-0.11}] [expr {$ycp+0.25}] $out]
    foreach b $outs { col $b $out $xo [expr {$ycn-0.1}] }
    foreach {g xc in} [list -0.255 [expr {$x-1.01}] $in1 0.255 [expr {$x+0.96}] $in2] {
        hw m1 [expr {$x+$g}] $xc $YS 0.2
        pad m1 $xc $YS 0.3
        pad via1 $xc $YS 0.2
        col G $in $xc $YS
    }
}

# ---------------------------------------------------------------- logic row (y 68..75.4)
# Control buffers, enable gates and their inverters in one row, vss rail at the bottom, vdd at the
# top; their tracks (band G) run over the row. Left of the array's middle sit the gates of the
# vrefp-side switches (ap, apb, bp, bpb), right those of the vrefn side: their outputs drop straight
# onto the reference-switch gate tracks (band R). Gaps are left under each bootstrap group's
# entry columns and for the sampling outputs (x 43.8..45.4).
set yN 70.5 ; set yP 71.8 ; set RAIL0 68.6 ; set RAILV 74.4 ; set YS 71.15
rect m1 1.5 68.0 89.2 68.6 ; ptap 1.8 88.9 68.3
rect m1 0.5 74.4 88.2 75.0 ; ntap 0.8 87.9 74.7
rect nwell 0.3 71.49 88.5 75.4
foreach {slot nets} {0 {selin apb bpb psi pa} 1 {selb psb anb bnb} 2 {extb loopb dp} 3 {ext loop ps}
                     4 pab 5 pai 6 {dnb dpb} 7 {seli dpi} 8 dni 9 dn} {
    foreach n $nets { set TY(G,$n) [expr {68.3+0.6*$slot}] }
}
foreach {n y} {ap 65.55 apb 66.1 bp 66.65 bpb 67.2 an 65.55 anb 66.1 bn 66.65 bnb 67.2} { set TY(R,$n) $y }
# input buffers: one minimum inverter on each pin, then the true level
inv XMi1 4.95 0.74 1.12 0.13 -1 selin selb G
inv XMi2 6.4 1.48 2.24 0.13 -1 selb seli G
nand XMg13 8.6 seli pab extb G
inv XMi14 10.3 0.74 1.12 0.13 -1 extb ext G
nand XMg17 12.5 pai dnb apb {G R}
inv XMi18 14.2 0.74 1.12 0.13 -1 apb ap R
nand XMg21 20.1 pai dpi bpb {G R}
inv XMi22 21.8 0.74 1.12 0.13 -1 bpb bp R
nand XMg15 24.0 selb pab loopb G
inv XMi16 25.7 0.74 1.12 0.13 -1 loopb loop G
inv XMi11 27.15 0.74 1.12 0.13 -1 dn dnb G
inv XMi12 28.6 1.48 2.24 0.13 -1 dnb dni G
inv XMi9 33.75 0.74 1.12 0.13 -1 dp dpb G
inv XMi10 35.2 1.48 2.24 0.13 -1 dpb dpi G
inv XMi3 36.65 0.74 1.12 0.13 -1 ps psb G
inv XMi4 38.1 1.48 2.24 0.13 -1 psb psi G
inv XMi7 51.75 0.74 1.12 0.13 -1 pa pab G
inv XMi8 53.2 1.48 2.24 0.13 -1 pab pai G
nand XMg19 66.0 pai dni anb {G R}
inv XMi20 67.7 0.74 1.12 0.13 -1 anb an R
nand XMg23 69.9 pai dpb bnb {G R}
inv XMi24 71.6 0.74 1.12 0.13 -1 bnb bn R


# ---------------------------------------------------------------- bootstrapped switches (y 76.4..93)
# One proc, placed four times (xschem/mdac.sch, BOOTSTRAPPED SWITCHES). Bands, from the bottom: vss
# rail; L: source/drain tracks of the NMOS (a, the outputs, b, g, p); the NMOS row; M: gate tracks
# (enb, en, edb, g, p: NMOS gates reach no higher than g, PMOS gates no lower, so their columns never
# meet); the PMOS row; U: t, g, p; the vdd rail. Mpc, Mpp, Mpt sit in their own n-well on t; the two
# slow inverters in a vdd well at the right end. Cb (10 x 10 um) lies over the devices: its Metal5
# bottom plate drops onto the b track, its TopMetal1 top plate rises to a TopVia1 over the vdd rail
# and comes down on Metal3 to the t track. Entry columns at the left edge bring enb and en up from
# the logic row; two link columns join the g and p tracks of the three bands.
# a, sws: the input and {output width slot} of each switch; la: the input's slot in band L.
proc bgroup {pfx X Y en enb a la sws} {
    global TY TX yN yP RAIL0 RAILV YS
    set yN [expr {$Y+6.4}] ; set yP [expr {$Y+10.4}] ; set RAIL0 [expr {$Y+0.6}] ; set RAILV [expr {$Y+13.4}]
    set YS [expr {$Y+6.95}]
    set b ${pfx}_b ; set g ${pfx}_g ; set p ${pfx}_p ; set t ${pfx}_t ; set edb ${pfx}_edb ; set d1 ${pfx}_d1
    foreach {n k} [list $b 5 $g 6 $p 7 $a $la] { set TY(L,$n) [expr {$Y+0.4+0.6*$k}] }
    foreach {n w k} $sws { set TY(L,$n) [expr {$Y+0.4+0.6*$k}] }
    foreach {n y} [list $enb 7.2 $en 7.8 $edb 8.4 $g 9.0 $p 9.6] { set TY(M,$n) [expr {$Y+$y}] }
    foreach {n y} [list $g 11.8 $p 12.4 $t 13.0] { set TY(U,$n) [expr {$Y+$y}] }
    # NMOS row: Mnb2|Mnb, Min|Mnp, Mnp2, the switches, Mcas|Moff (two-finger devices, gates apart)
    mosn XMnb_$pfx n [expr {$X+2.9}] $yN 1 0.13 [list $b $edb vss $enb $b] L M
    mosn XMin_$pfx n [expr {$X+4.5}] $yN 0.5 0.13 [list $a $g $b $en $p] L M
    mosn XMnp2_$pfx n [expr {$X+5.85}] $yN 0.3 0.13 [list $p $g $b] L M
    set x [expr {$X+7.3}]
    foreach {n w k} $sws {
        mosn XMsw_${pfx}_$n n $x $yN $w 0.13 [list $n $g $a $g $n] L M
        set x [expr {$x+1.6}]
    }
    mosn XMcas_$pfx n $x $yN 1 0.13 [list $g VDD - $enb vss] L M
    # the slow inverters: enb -> d1 (drain right), d1 -> edb (drain left), d1 by a Metal2 jog;
    # length ld, the second inverter moved right by what the first grows
    set ld 1.0 ; set dl [expr {$ld-0.3}]
    set x1 [expr {$x+1.6+$dl/2.}] ; set x2 [expr {$x1+1.6+$dl}]
    inv XMd1_$pfx $x1 0.5 1 $ld 1 "" $d1 {}
    hw m1 $x1 [expr {$x1-0.84-$dl/2.}] $YS 0.2 ; pad m1 [expr {$x1-0.84-$dl/2.}] $YS 0.3 ; pad via1 [expr {$x1-0.84-$dl/2.}] $YS 0.2
    col M $enb [expr {$x1-0.84-$dl/2.}] $YS
    inv XMd2_$pfx $x2 0.5 1 $ld -1 "" $edb M
    # the long gates' contact heads are wider than the input strip: fill their notch under the jog
    rect m1 [expr {$x1-$ld/2.+0.02}] [expr {$YS-0.3}] $x1 $YS
    rect m1 [expr {$x2-$ld/2.+0.02}] [expr {$YS-0.3}] $x2 $YS
    set xv [expr {$x1+0.8+$dl/2.}]
    hw m2 [expr {$x1+0.23+$dl/2.}] [expr {$xv+0.11}] $YS 0.22
    rect m2 [expr {$xv-0.1}] [expr {$YS-0.15}] [expr {$xv+0.13}] [expr {$YS+0.15}]
    pad via1 $xv $YS 0.2 ; pad m1 $xv $YS 0.3 ; hw m1 $xv $x2 $YS 0.2
    rect nwell [expr {$x1-0.85-$dl/2.}] [expr {$yP-0.31}] [expr {$x2+0.85+$dl/2.}] [expr {$RAILV+0.9}]
    ntap [expr {$x1-0.5}] [expr {$x2+0.5}] [expr {$RAILV+0.3}]
    set wd [expr {$x2+0.85+$dl/2.-$X}]
    # PMOS row on t: Mpc, Mpp, Mpt, and the well tie
    mosn XMpc_$pfx p [expr {$X+3.3}] $yP 0.5 0.13 [list vdd $g $t] U M
    mosn XMpp_$pfx p [expr {$X+4.4}] $yP 0.3 0.13 [list $p $g $t] U M
    mosn XMpt_$pfx p [expr {$X+5.5}] $yP 1 0.13 [list $g $p $t] U M
    set xt [expr {$X+2.2}] ; set yt [expr {$yP+0.5}]
    rect nsc [expr {$xt-0.08}] [expr {$yt-0.08}] [expr {$xt+0.08}] [expr {$yt+0.08}]
    rect nsd [expr {$xt-0.2}] [expr {$yt-0.2}] [expr {$xt+0.2}] [expr {$yt+0.2}]
    rect m1 [expr {$xt-0.15}] [expr {$yt-0.2}] [expr {$xt+0.15}] [expr {$yt+0.2}]
    pad via1 $xt $yt 0.2
    col U $t $xt $yt
    rect nwell [expr {$X+1.65}] [expr {$yP-0.31}] [expr {$X+6.25}] [expr {$yP+1.31}]
    # entries from the logic row, links between the bands
    link $enb [expr {$X+0.3}] {G M}
    link $en [expr {$X+1.745}] {G M}
    link $g [expr {$X+0.75}] {L M U}
    link $p [expr {$X+1.2}] {L M U}
    # Cb: 10 x 10 um over the devices
    set cx [expr {$X+($wd-1.5*$dl)/2.}] ; set cy [expr {$Y+7.0}]
    dev XCb_$pfx cap_cmim $cx $cy w 10 l 10
    rect m6 [expr {$cx-4.9}] [expr {$cy-4.9}] [expr {$cx+4.9}] [expr {$cy+4.9}]
    vstack [expr {$X+3.0}] $TY(L,$b) 3 5
    lappend TX(L,$b) [expr {$X+3.0}]
    set xi [expr {$X+4.0}] ; set yi [expr {$Y+14.9}]
    rect m6 [expr {$xi-0.85}] [expr {$cy+4.0}] [expr {$xi+0.85}] [expr {$yi+0.85}]
    tv1 $xi $yi
    vstack $xi $yi 3 5
    vw m3 $xi [expr {$TY(U,$t)-0.15}] $yi 0.3
    lappend TX(U,$t) $xi
    return $wd
}
set GY 76.4
rect m1 1.5 $GY 89.2 [expr {$GY+0.6}] ; ptap 1.8 88.9 [expr {$GY+0.3}]
rect m1 0.5 [expr {$GY+13.4}] 88.2 [expr {$GY+14.0}]
set XS 31.0
bgroup ext 2.2 $GY ext extb vin_ext 1 {vs 2 2}
bgroup loop 16.6 $GY loop loopb vin_loop 0 {vs 2 2}
bgroup smp $XS $GY psi psb vs 2 {csa 1 1 csb 1 3 cfb 2 4}
bgroup fb 49.0 $GY pai pab vf 0 {cfb 2 4}

# sampling outputs: Metal2 down through the logic row and the reference row's middle, Metal3 over
# the other plate lines to the Metal2 line of their own plate net
foreach {n dx yl} {csa 13.0 54.9 csb 13.6 55.5 cfb 14.2 56.1} {
    set x [expr {$XS+$dx}]
    pad via2 $x $TY(L,$n) 0.2 ; lappend TX(L,$n) $x
    vw m2 $x 57.35 [expr {$TY(L,$n)+0.15}] 0.22
    lappend cols [list $x 57.35 [expr {$TY(L,$n)+0.15}] $n]
    pad via2 $x 57.5 0.2
    vw m3 $x [expr {$yl-0.15}] 57.65 0.3
    pad via2 $x $yl 0.2
}


# ---------------------------------------------------------------- supplies and remaining pins
set H 93.0
# vss: pin on the left edge into the array's vss line; reference-switch and bottom rails to the vss lines
rect m3 0 29.0 [ux 0] 31.0
pin vss 15 0 29.0 2.0 31.0
rect m1 19.5 $R0 89.2 [expr {$R0+0.6}]
foreach c {0 5} { vw m3 [ux $c] [expr {[uy 3]+4.0}] [expr {$R0+0.3}] 2.0 ; vstack [ux $c] [expr {$R0+0.3}] 1 3 }
rect m1 57.0 $B0 73.5 [expr {$B0+0.6}]
vstack [ux 5] [expr {$B0+0.3}] 1 2
vw m2 [ux 5] [expr {$B0+0.1}] [expr {[uy 0]-3.6}] 0.6
pad via2 [ux 5] [expr {[uy 0]-3.9}] 0.2
# upper vss rails: a Metal1 strap down the right edge to the reference-switch rail
rect m1 88.6 $R0 89.2 [expr {$GY+0.6}]
# vdd: pin on the left edge into the reference-switch rail; the bottom rail joins it up the right side,
# the upper rails by a Metal1 strap up the left edge
rect m1 0.5 $RV 66.4 [expr {$RV+0.6}]
vw m1 1.0 61.5 [expr {$RV+0.6}] 0.6
vstack 1.0 61.5 1 3
pin vdd 14 0 60.5 2.0 62.5
rect m1 57.0 $BV 76.0 [expr {$BV+0.6}]
rect m1 66.0 $RV 76.0 [expr {$RV+0.6}]
vw m2 75.5 [expr {$BV}] [expr {$RV+0.6}] 0.6
foreach y [list [expr {$BV+0.3}] [expr {$RV+0.3}]] { pad via1 75.5 $y 0.2 ; pad m1 75.5 $y 0.6 }
rect m1 0.5 $RV 1.1 [expr {$GY+14.0}]
# pse: from the top edge down the right side to the pse inverter in the bottom band
set xpse 86.0
trk [expr {$xi5+0.75}] $xpse 9.9
pad via2 $xpse 9.9 0.2
vw m2 $xpse 9.75 [expr {$H-0.2}] 0.3
pad via2 $xpse [expr {$H-0.5}] 0.2
pin pse 10 [expr {$xpse-0.5}] [expr {$H-1.0}] [expr {$xpse+0.5}] $H
# vf: along the bottom edge to the right, then up the right side to the feedback switch's input track
set xvf 84.0
rect m3 [expr {$VFX+0.5}] 0 [expr {$xvf+0.2}] 1.0
pad via2 $xvf 0.5 0.2
vw m2 $xvf 0.35 [expr {$TY(L,vf)+0.15}] 0.22
pad via2 $xvf $TY(L,vf) 0.2 ; lappend TX(L,vf) $xvf
# top pins: vs from its track between the loop and sampling groups; ps, dp, dn down the empty right part
foreach {n idx x band} {vs 4 30.2 L ps 9 74.0 G dp 12 76.0 G dn 13 78.0 G} {
    pad via2 $x $TY($band,$n) 0.2 ; lappend TX($band,$n) $x
    vw m2 $x [expr {$TY($band,$n)-0.15}] [expr {$H-0.35}] 0.22
    lappend cols [list $x [expr {$TY($band,$n)-0.15}] [expr {$H-0.35}] $n]
    pad via2 $x [expr {$H-0.5}] 0.2
    pin $n $idx [expr {$x-0.5}] [expr {$H-1.0}] [expr {$x+0.5}] $H
}
# edge pins of the inputs
pin vin_ext 1 0 [expr {$TY(L,vin_ext)-0.5}] 1.0 [expr {$TY(L,vin_ext)+0.5}]
lappend TX(L,vin_ext) 0.3
pin vin_loop 2 0 [expr {$GY-1.6}] 1.0 [expr {$GY-0.6}]
hw m3 0 1.7 [expr {$GY-1.1}] 0.3
pad via2 1.5 [expr {$GY-1.1}] 0.2
vw m2 1.5 [expr {$GY-1.25}] [expr {$TY(L,vin_loop)+0.15}] 0.22
pad via2 1.5 $TY(L,vin_loop) 0.2 ; lappend TX(L,vin_loop) 1.5
pin selin 3 0 [expr {$TY(G,selin)-0.5}] 1.0 [expr {$TY(G,selin)+0.5}]
lappend TX(G,selin) 0.3
pin pa 11 [expr {$W-1.0}] [expr {$TY(G,pa)-0.5}] $W [expr {$TY(G,pa)+0.5}]
lappend TX(G,pa) [expr {$W-0.3}]
tracks
checkcols

# ---------------------------------------------------------------- write
select top cell
cd $root/build/layout/mdac
writeall force
cd $root
quit -noprompt
