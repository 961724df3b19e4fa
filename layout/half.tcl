# Run from the project root after the leaves (make builds them first):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/half.tcl

set leaves {opamp halfbias mdac comparator}
file mkdir build/layout/half
foreach leaf $leaves {addpath [file normalize build/layout/$leaf]}
cd build/layout/half
foreach f [glob -nocomplain *.mag] {file delete $f}
units microns
snap internal
gds readonly true
# each leaf's own bounding box, in its own coordinates
foreach leaf $leaves {
    load $leaf
    select top cell
    set BBOX($leaf) [box values]
}
load half -force

proc f {v} {format %.3f $v}
proc r {layer x1 y1 x2 y2} {
    box values [f [expr {min($x1,$x2)}]]um [f [expr {min($y1,$y2)}]]um [f [expr {max($x1,$x2)}]]um [f [expr {max($y1,$y2)}]]um
    paint $layer
}

# PINS of a leaf, from the rlabel lines of its .mag (5 nm units): name -> {x1 y1 x2 y2} in um
proc pins {leaf} {
    set fh [open ../$leaf/$leaf.mag]
    set found {}
    foreach line [split [read $fh] \n] {
        if {[lindex $line 0] eq "rlabel" && [lindex $line 1] eq "metal3"} {
            lassign [lrange $line 2 5] x1 y1 x2 y2
            dict set found [lindex $line 7] [list [expr {$x1*0.005}] [expr {$y1*0.005}] [expr {$x2*0.005}] [expr {$y2*0.005}]]
        }
    }
    close $fh
    return $found
}
foreach leaf $leaves {set PINS($leaf) [pins $leaf]}

# PLACEMENT: instance name, leaf, lower-left corner of its bounding box in um; AT keeps the shift
# from the leaf's own coordinates
proc place {name leaf x y} {
    global AT CELL BBOX
    box values 0 0 0 0
    getcell $leaf
    identify $name
    select cell $name
    move to [f $x]um [f $y]um
    select clear
    set AT($name) [list [expr {$x-[lindex $BBOX($leaf) 0]}] [expr {$y-[lindex $BBOX($leaf) 1]}]]
    set CELL($name) $leaf
}
# a pin's rectangle and centre in the half
proc pin {name port} {
    global AT CELL PINS
    lassign [dict get $PINS($CELL($name)) $port] x1 y1 x2 y2
    lassign $AT($name) x y
    list [expr {$x+$x1}] [expr {$y+$y1}] [expr {$x+$x2}] [expr {$y+$y2}]
}
proc cx {name port} {lassign [pin $name $port] x1 y1 x2 y2; expr {($x1+$x2)/2.0}}
proc cy {name port} {lassign [pin $name $port] x1 y1 x2 y2; expr {($y1+$y2)/2.0}}

# WIRES: Metal3 runs between the leaves, Metal4 over them only in tracks clear of their via pads
proc m3v {x y1 y2 {w 0.5}} {r metal3 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}
proc m3h {y x1 x2 {w 0.5}} {r metal3 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}
proc m4v {x y1 y2 {w 0.5}} {r metal4 [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2}
proc m4h {y x1 x2 {w 0.5}} {r metal4 $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}]}
proc via3 {x y} {
    r metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    r metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    r via3 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a pin on a leaf's top or bottom edge taken on Metal3 to a Metal4 track at y
proc drop {name port y} {
    set x [cx $name $port]
    m3v $x [cy $name $port] $y
    via3 $x $y
    return $x
}
# a port of the half: its label on a square of metal at (x, y)
proc halfport {name index x y {layer metal3} {half 0.5}} {
    r $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
    box values [f [expr {$x-$half}]]um [f [expr {$y-$half}]]um [f [expr {$x+$half}]]um [f [expr {$y+$half}]]um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# FLOOR PLAN: bias branch and op-amp in the bottom row, the MDAC above with its summing node straight
# over the op-amp's inverting input, the two comparators above the MDAC. Supplies come up two Metal4
# buses left of everything; every other port leaves on Metal3 at the left or right edge.
set XL -12.0
set XR 268.0
set XVDD -8.0
set XVSS -4.5
place xbias halfbias 0 0
place xop opamp 85 0
set MY 86.0
place xmdac mdac [expr {[cx xop inn] - 46.25}] $MY
set CY [expr {[lindex [pin xmdac vs] 3] + 12.0}]
place xcmph comparator 187 $CY
place xcmpl comparator 219 $CY

# SUPPLY BUSES. A vdd strap on Metal4 starts right of the vss bus and reaches the vdd bus on Metal3.
m4v $XVDD -0.5 [expr {$CY + 27}] 2.0
m4v $XVSS -0.5 [expr {$CY + 27}] 2.0
proc vddstrap {y x w} {
    global XVDD XVSS
    set x0 [expr {$XVSS + 2.5}]
    via3 $XVDD $y
    m3h $y $XVDD $x0 $w
    via3 $x0 $y
    m4h $y $x0 $x $w
}

# BOTTOM ROW: vss rails joined and taken to the bus, vbn straight across, vdd of both leaves
r metal3 $XVSS 0 [lindex [pin xop vss] 0] 2.0
via3 $XVSS 1.0
m3h [cy xbias vbn] [cx xbias vbn] [cx xop vbn] 0.6
set y [expr {[lindex [pin xbias vdd] 3] + 3.0}]
m3v [cx xbias vdd] [cy xbias vdd] $y 1.0
m3h $y $XVDD [cx xbias vdd] 1.0
via3 $XVDD $y
# the op-amp's vdd pin goes up on Metal4 over its own corner to a strap in the first channel
set YSTRAP [expr {$MY - 3.0}]
via3 [cx xop vdd] [cy xop vdd]
m4v [cx xop vdd] [cy xop vdd] $YSTRAP 1.0
vddstrap $YSTRAP [expr {[cx xop vdd] + 0.5}] 1.0

# FIRST CHANNEL: the summing node straight up, vo out to the left, vf out to the right. sum runs
# alone: vo and vf never pass beside it.
m3v [cx xop inn] [cy xop inn] [cy xmdac sum] 0.5
set y [expr {[lindex [pin xop out] 3] + 8.0}]
m3v [cx xop out] [cy xop out] $y
m3h $y $XL [cx xop out]
halfport vo 4 [expr {$XL + 0.5}] $y
set y [expr {[lindex [pin xop out] 3] + 6.0}]
m3v [cx xmdac vf] [cy xmdac vf] $y
m3h $y [cx xmdac vf] $XR
halfport vf 5 [expr {$XR - 0.5}] $y
halfport sum 6 [cx xop inn] [expr {([cy xop inn] + [cy xmdac sum]) / 2.0}] metal3 0.25

# MDAC'S SIDES: supplies to the buses, signals to the edges
foreach {net index} {vin_ext 1 vin_loop 2 selin 3 vrefp 10} {
    m3h [cy xmdac $net] $XL [cx xmdac $net]
    halfport $net $index [expr {$XL + 0.5}] [cy xmdac $net]
}
m3h [cy xmdac vdd] $XVDD [cx xmdac vdd] 1.0
via3 $XVDD [cy xmdac vdd]
m3h [cy xmdac vss] $XVSS [cx xmdac vss] 1.0
via3 $XVSS [cy xmdac vss]
foreach {net index} {vrefn 11 pa 14} {
    m3h [cy xmdac $net] [cx xmdac $net] $XR
    halfport $net $index [expr {$XR - 0.5}] [cy xmdac $net]
}
m3h [cy xop inp] [cx xop inp] $XR
halfport vx 7 [expr {$XR - 0.5}] [cy xop inp]
m3h [cy xbias ib] $XL [cx xbias ib]
halfport ib 17 [expr {$XL + 0.5}] [cy xbias ib]

# SECOND CHANNEL: one Metal4 track a net between the MDAC's top edge and the comparators' bottom edge;
# the nets that are ports run on to the right edge
set y0 [expr {[lindex [pin xmdac vs] 3] + 1.0}]
set tracks {dp {xmdac dp xcmph q} vs {xmdac vs xcmph inp xcmpl inn} ps {xmdac ps xcmph clr xcmpl clr}
            pse {xmdac pse xcmph clk xcmpl clk} dn {xmdac dn xcmpl q} vthh {xcmph inn} vthl {xcmpl inp}
            vss {xcmph vss xcmpl vss}}
set index 0
foreach {net ends} $tracks {
    set y [expr {$y0 + $index}]
    set TY($net) $y
    set xs {}
    foreach {inst port} $ends {lappend xs [drop $inst $port $y]}
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {$net eq "vss"} {
        m4h $y $XVSS $hi
        via3 $XVSS $y
    } elseif {$net ne "vs"} {
        m4h $y $lo $XR
    } else {
        m4h $y $lo $hi
    }
    incr index
}
set index 0
foreach {net portindex} {dp 15 ps 12 pse 13 dn 16 vthh 8 vthl 9} {
    set y $TY($net)
    set x [expr {$XR - 0.5 - 1.2 * ($index % 2)}]
    via3 $x $y
    halfport $net $portindex $x $y metal3 0.3
    incr index
}

# comparators' vdd: one Metal4 track at their pins' level, over the upper comparator
set y [cy xcmph vdd]
vddstrap $y [cx xcmpl vdd] 0.6
via3 [cx xcmph vdd] $y
via3 [cx xcmpl vdd] $y

# SUPPLY PORTS on the buses
via3 $XVDD [expr {$CY + 26}]
halfport vdd 18 $XVDD [expr {$CY + 26}] metal3 0.5
via3 $XVSS [expr {$CY + 26}]
halfport vss 19 $XVSS [expr {$CY + 26}] metal3 0.5

save half
quit -noprompt
