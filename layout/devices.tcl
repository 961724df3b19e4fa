# devices: drawing procedures shared by the op-amp's and the bias branch's scripts (layout/opamp.tcl,
# layout/halfbias.tcl), which source this file from the project root. Units are um.

# a leaf's build folder, emptied of an earlier run's cells, and the units of its script
proc leaf_folder {name} {
    file mkdir build/layout/$name
    cd build/layout/$name
    foreach f [glob -nocomplain *.mag *.gds] {file delete $f}
    units microns
    snap internal
}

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

# place a cell's instance with its origin (the centre of its symmetric box) at (cx, cy)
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
# x of source/drain column k, x of finger j, y of the top (+1) or bottom (-1) gate pad, left ring x
proc sx {n k} {expr {[geo $n 0]+($k-[geo $n 4]/2.0)*[geo $n 3]}}
proc gx {n j} {expr {[geo $n 0]+($j+0.5-[geo $n 4]/2.0)*[geo $n 3]}}
proc py {n s} {expr {[geo $n 1]+$s*([geo $n 2]/2.0+0.22)}}
proc ring {n} {expr {[geo $n 0]-[geo $n 5]+0.46}}
proc right {n} {expr {[geo $n 0]+[geo $n 5]}}
# vias from columns to a track at y, from gate pads to their bar
proc sdv {n ks y} {foreach k $ks {via2 [sx $n $k] $y}}
proc gv {n js s} {foreach j $js {via2 [gx $n $j] [py $n $s]}}
# join gate pad j (top s = 1, bottom s = -1) to the next column k on Metal2: dummies and diodes
proc tie {n j k s} {
    set w2 [expr {[geo $n 2]/2.0}]
    set xa [expr {min([gx $n $j], [sx $n $k]-0.1)}]
    set xb [expr {max([gx $n $j], [sx $n $k]+0.1)}]
    set ya [expr {[geo $n 1]+$s*($w2-0.3)}]
    set yb [expr {[geo $n 1]+$s*($w2+0.365)}]
    r m2 $xa [expr {min($ya,$yb)}] $xb [expr {max($ya,$yb)}]
}

# a pin: a Metal3 rectangle on the cell's edge, labelled and made port idx
proc pin {name idx x1 y1 x2 y2} {
    r m3 $x1 $y1 $x2 $y2
    label $name c m3
    select area label
    port make $idx
    select clear
}

# an rppd resistor cell from the kit's generator, with EXTBlock (111/0) over its body. Magic writes
# rppd without that layer, which makes it no device: the cell goes out to GDS, gets EXTBlock over its
# resistor from KLayout, and is read back read-only into the top cell `top`, so that the GDS keeps
# the layer. w and l are a segment's, nx the count of segments; the cell's GDS is written to
# gdsfile. Returns the resistor cell's name.
proc rppd_extblock {top w l nx gdsfile} {
    set p [sg13g2::rppd_defaults]
    dict set p w $w; dict set p l $l; dict set p nx $nx; dict set p bar 0; dict set p doports 0
    set cell [magic::gencell_makecell sg13g2::rppd {*}$p]
    load $cell
    gds write $gdsfile
    exec python3 -c {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.top_cell()
body = db.Region(top.begin_shapes_rec(ly.layer(128, 0)))
poly = db.Region(top.begin_shapes_rec(ly.layer(5, 0))).interacting(body)
top.shapes(ly.layer(111, 0)).insert((body + poly).merged().sized(180).sized(155).sized(-155))
ly.write(sys.argv[1])
} [file normalize $gdsfile]
    load $top -force
    cellname delete $cell
    gds readonly true
    gds read $gdsfile
    load $top
    return $cell
}
