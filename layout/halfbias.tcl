# halfbias: the half's bias branch, drawn from the kit's generators (build/spice/halfbias.spice).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/halfbias.tcl
# XM1B/XM1T are the diode that the op-amp's M5B/M5T, M13B/M13T and M7B/M7T mirror: the same fingers
# (4 um x 12 um bottoms, 24 um x 2 um tops), drawn in the same orientation, with a dummy at each end.
# Wires: M2 vertical, M3 horizontal, no Metal4. Pins: vbn on the right edge (the op-amp sits to the
# right), ib on the left, vdd on the top (no device uses it), vss on the bottom.

file mkdir build/layout/halfbias
cd build/layout/halfbias
foreach f [glob -nocomplain *.mag *.gds] {file delete $f}
units microns
snap internal

proc f {v} {format %.3f $v}
proc r {layer x1 y1 x2 y2} {
    box values [f $x1]um [f $y1]um [f $x2]um [f $y2]um
    paint $layer
}
proc h3 {x1 x2 y} {r m3 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]}
proc v3 {x y1 y2} {r m3 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2}
proc v2w {x y1 y2} {r m2 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2}
proc via2 {x y} {r via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]}
# ring tap: Metal1 pad on a guard ring's side, via1, Metal2, via2 up to a Metal3 track at y
proc tap {x y} {
    r m1 [expr {$x-0.15}] [expr {$y-0.5}] [expr {$x+0.15}] [expr {$y+0.15}]
    r m2 [expr {$x-0.15}] [expr {$y-0.5}] [expr {$x+0.15}] [expr {$y+0.15}]
    r via1 [expr {$x-0.1}] [expr {$y-0.4}] [expr {$x+0.1}] [expr {$y-0.2}]
    via2 $x $y
}

# R1 first. Magic writes rppd without EXTBlock (111/0), which makes it no device: the generated cell
# goes out to GDS, gets EXTBlock over its resistor from KLayout, and is read back read-only so that
# the GDS keeps the layer.
set p [sg13g2::rppd_defaults]
dict set p w 1.0; dict set p l 3.5; dict set p nx 1; dict set p bar 0; dict set p doports 0
set r1cell [magic::gencell_makecell sg13g2::rppd {*}$p]
load $r1cell
gds write r1.gds
exec python3 -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cell()
body = db.Region(top.begin_shapes_rec(ly.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0))).interacting(body)
top.shapes(ly.layer(111, 0)).insert((body + poly).merged().sized(180).sized(155).sized(-155))
ly.write(sys.argv[1])
} [file normalize r1.gds]
load halfbias -force
cellname delete $r1cell
gds readonly true
gds read r1.gds
load halfbias

proc place {cell name cx cy} {
    box values 0 0 0 0
    select cell [getcell $cell]
    identify $name
    select cell $name
    set b [box values]
    move to [f [expr {$cx-([lindex $b 2]-[lindex $b 0])/2.0}]]um [f [expr {$cy-([lindex $b 3]-[lindex $b 1])/2.0}]]um
    select clear
}
# device: a kit generator cell with its own guard ring, its origin placed at (cx, cy)
proc dev {name kind w l nf cx cy} {
    global D
    set p [sg13g2::${kind}_defaults]
    dict set p w $w; dict set p l $l; dict set p nf $nf; dict set p guard 1; dict set p doports 0
    place [magic::gencell_makecell sg13g2::$kind {*}$p] $name $cx $cy
    set pitch [expr {$l+0.38}]
    set D($name) [list $cx $cy $w $pitch $nf [expr {$nf*$pitch/2.0+0.97}]]
}
proc geo {name i} {global D; lindex $D($name) $i}
proc sx {n k} {expr {[geo $n 0]+($k-[geo $n 4]/2.0)*[geo $n 3]}}
proc gx {n j} {expr {[geo $n 0]+($j+0.5-[geo $n 4]/2.0)*[geo $n 3]}}
proc py {n s} {expr {[geo $n 1]+$s*([geo $n 2]/2.0+0.22)}}
proc ring {n} {expr {[geo $n 0]-[geo $n 5]+0.46}}
proc right {n} {expr {[geo $n 0]+[geo $n 5]}}
proc sdv {n ks y} {foreach k $ks {via2 [sx $n $k] $y}}
proc gv {n js s} {foreach j $js {via2 [gx $n $j] [py $n $s]}}
proc tie {n j k s} {
    set w2 [expr {[geo $n 2]/2.0}]
    set xa [expr {min([gx $n $j], [sx $n $k]-0.1)}]
    set xb [expr {max([gx $n $j], [sx $n $k]+0.1)}]
    set ya [expr {[geo $n 1]+$s*($w2-0.3)}]
    set yb [expr {[geo $n 1]+$s*($w2+0.365)}]
    r m2 $xa [expr {min($ya,$yb)}] $xb [expr {max($ya,$yb)}]
}

# ---- frame: cell 79.5 x 37 um
set W 79.5
set H 37.0
set XVSS 0.8; set XX 1.6
set yb 6.05
set yt 22.95
# R1's heads: vbn at the op-amp's vbn level, ib below on a track of the top row
set yvbn 28.37
set rcy [expr {$yvbn-3.5/2.0-0.24}]
set yib [expr {$rcy-3.5/2.0-0.24}]

# ---- vss rail along the bottom edge
r m3 0 0 $W 2.0
via2 $XVSS 1.0

# ---- XM1B: D B B B B D, L = 12 um, pairs share the drain x; gates ib on the top pads
dev B sg13_lv_nmos 4 12 6 [expr {2.4+6*12.38/2+0.97}] $yb
tie B 0 0 1
tie B 5 6 1
h3 [expr {$XVSS-0.15}] [expr {[sx B 6]+0.1}] [expr {$yb-1.05}]
sdv B {0 1 3 5 6} [expr {$yb-1.05}]
via2 $XVSS [expr {$yb-1.05}]
tap [ring B] [expr {$yb-1.05}]
h3 [expr {$XX-0.15}] [expr {[sx B 4]+0.1}] [expr {$yb+0.35}]
sdv B {2 4} [expr {$yb+0.35}]
via2 $XX [expr {$yb+0.35}]
h3 0 [expr {[gx B 4]+0.3}] [py B 1]
gv B {1 2 3 4} 1

# ---- XM1T: D T T T T D, L = 2 um, sources x, drains ib; gates ib on the bottom pads
dev T sg13_lv_nmos 24 2 6 [expr {11.9+6*2.38/2+0.97}] $yt
tie T 0 0 1
tie T 5 6 1
h3 [expr {$XX-0.15}] [expr {[sx T 6]+0.1}] [expr {$yt-8}]
sdv T {0 1 3 5 6} [expr {$yt-8}]
via2 $XX [expr {$yt-8}]
h3 [expr {[gx T 1]-0.3}] [expr {[right T]+0.95}] [py T -1]
gv T {1 2 3 4} -1
# gate bars of both rows joined by a Metal3 jog left of the top row
v3 [expr {[gx T 1]-0.15}] [py B 1] [py T -1]
# diode: the drains to the gate bar on Metal2 right of the row
set XD [expr {[right T]+0.8}]
h3 [expr {[sx T 2]-0.1}] [expr {$XD+0.15}] $yib
sdv T {2 4} $yib
via2 $XD $yib
via2 $XD [py T -1]
v2w $XD [expr {[py T -1]-0.15}] [expr {$yib+0.15}]

# ---- R1, 1 kohm from ib to vbn: its lower head on the ib track, the upper one out to the right edge at
# 28.37 um, the level of the op-amp's vbn pin (both cells on one bottom edge)
set rcx [expr {$XD+0.8+1.52}]
place $r1cell R1 $rcx $rcy
h3 $XD [expr {$rcx+0.15}] $yib
via2 $rcx $yib
h3 [expr {$rcx-0.15}] $W $yvbn
via2 $rcx $yvbn

# ---- vss for the top row's and R1's rings
set yvt [expr {$yt+3}]
h3 [expr {$XVSS-0.15}] [expr {$rcx-1.52+0.46+0.15}] $yvt
via2 $XVSS $yvt
tap [ring T] $yvt
tap [expr {$rcx-1.52+0.46}] $yvt

# ---- spines
v2w $XVSS 0.5 [expr {$yvt+0.15}]
v2w $XX [expr {$yb+0.35-0.15}] [expr {$yt-8+0.15}]

# ---- pins (Metal3 on the cell's edge), in the schematic's port order
proc pin {name idx x1 y1 x2 y2} {
    r m3 $x1 $y1 $x2 $y2
    label $name c m3
    select area label
    port make $idx
    select clear
}
pin ib 1 0 [expr {[py B 1]-0.5}] 1.0 [expr {[py B 1]+0.5}]
pin vbn 2 [expr {$W-1.0}] [expr {$yvbn-0.5}] $W [expr {$yvbn+0.5}]
pin vdd 3 40.0 [expr {$H-1.0}] 42.0 $H
pin vss 4 0 0 $W 2.0

select top cell
writeall force
quit -noprompt
