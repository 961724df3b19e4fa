# opamp: two-stage Miller op-amp of the half, drawn from the kit's generators (build/spice/opamp.spice).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/opamp.tcl
# Floorplan, bottom to top: vss rail; four rows of the L = 12 um self-cascode bottoms (M5B, M13B, M7B);
# the band of R1, C1 and the L = 2 um tops (M7T, M13T, M5T); the band of M10, MZ, M6 with M11/M12,
# the mirror load and the input pair. Wires: M2 vertical, M3 horizontal; Metal4 only in C1's two stacks.
# Pins: inn and out on the top edge, vbn on the left (at 28.37 um, as halfbias's), inp and vdd on the
# right, vss on the bottom.

source layout/devices.tcl
leaf_folder opamp

# R1's segments first, with EXTBlock over their bodies (rppd_extblock in layout/devices.tcl)
set r1cell [rppd_extblock opamp 0.5 24.25 8 r1seg.gds]

# grow the Metal2 gate pads of short fingers outwards: alone they are under Metal2's minimum area
proc padgrow {n} {
    set w2 [expr {[geo $n 2]/2.0}]
    for {set j 0} {$j < [geo $n 4]} {incr j} {
        foreach s {1 -1} {
            set ya [expr {[geo $n 1]+$s*($w2+0.075)}]
            set yb [expr {[geo $n 1]+$s*($w2+0.65)}]
            r m2 [expr {[gx $n $j]-0.13}] [expr {min($ya,$yb)}] [expr {[gx $n $j]+0.13}] [expr {max($ya,$yb)}]
        }
    }
}
proc seq {a b {step 1}} {set l {}; for {set i $a} {$i <= $b} {incr i $step} {lappend l $i}; set l}

# ---- frame: cell 157.5 x 72 um; vertical spines on Metal2
set W 157.5
set H 72.0
set XVSS 0.8; set XVBN 1.6; set XVBC 2.4; set XOX 3.2
set XTX 155.3; set XRX 156.1; set XVBNR 156.9
set yt 43.6
set ytop 64.0

# ---- vss rail along the bottom edge
r m3 0 0 $W 2.0
via2 $XVSS 1.0

# ---- self-cascode bottoms, L = 12 um (M5B, M13B, M7B): four rows of five finger pairs with a dummy at
# each end. Each pair shares its drain; the pairs of the tail (5), replica (13) and sink (7) are spread
# over the rows, with dummy pairs (D), so that all three mirror halfbias's XM1B from one block.
set pairs {{7 5 7 5 7} {5 7 13 7 5} {7 D 7 D 7} {7 5 D 5 7}}
set bcx [expr {4.0+12*12.38/2.0+0.97}]
for {set k 0} {$k < 4} {incr k} {
    set n B$k
    set yc [expr {6.05+6.7*$k}]
    dev $n sg13_lv_nmos 4 12 12 $bcx $yc
    set yvss [expr {$yc-1.05}]; set ytx [expr {$yc-0.35}]; set yox [expr {$yc+0.35}]; set yrx [expr {$yc+1.05}]
    set vss {0 1 3 5 7 9 11 12}; set tx {}; set ox {}; set rx {}; set gn {}; set gc {}
    for {set p 0} {$p < 5} {incr p} {
        set kind [lindex $pairs $k $p]
        set j [expr {2*$p+1}]; set d [expr {2*$p+2}]
        switch $kind {
            5  {lappend tx $d; lappend gn $j [expr {$j+1}]}
            13 {lappend rx $d; lappend gc $j [expr {$j+1}]}
            7  {lappend ox $d; lappend gc $j [expr {$j+1}]}
            D  {lappend vss $d; r m2 [gx $n $j] [expr {$yc+1.7}] [gx $n [expr {$j+1}]] [expr {$yc+2.365}]}
        }
    }
    tie $n 0 0 1
    tie $n 11 12 1
    h3 [expr {$XVSS-0.15}] [expr {[sx $n 12]+0.1}] $yvss
    sdv $n $vss $yvss
    via2 $XVSS $yvss
    tap [ring $n] $yvss
    if {$tx ne {}} {
        h3 [expr {[sx $n [lindex $tx 0]]-0.1}] [expr {$XTX+0.15}] $ytx
        sdv $n $tx $ytx
        via2 $XTX $ytx
    }
    h3 [expr {$XOX-0.15}] [expr {[sx $n [lindex $ox end]]+0.1}] $yox
    sdv $n $ox $yox
    via2 $XOX $yox
    if {$rx ne {}} {
        h3 [expr {[sx $n [lindex $rx 0]]-0.1}] [expr {$XRX+0.15}] $yrx
        sdv $n $rx $yrx
        via2 $XRX $yrx
    }
    # vbn on the top pads (both spines), vbc on the bottom pads (sink and replica)
    h3 [expr {$XVBN-0.15}] [expr {$XVBNR+0.15}] [py $n 1]
    gv $n $gn 1
    via2 $XVBN [py $n 1]
    via2 $XVBNR [py $n 1]
    h3 [expr {$XVBC-0.15}] [expr {[gx $n [lindex $gc end]]+0.3}] [py $n -1]
    gv $n $gc -1
    via2 $XVBC [py $n -1]
}
set yb0 6.05; set yb1 12.75

# ---- R1, 100 kohm from vbn to vbc: eight 24.25 um rppd segments in series, one generator cell,
# kept as its own group at the left so that a bypass can be added later
place $r1cell R1 9.7 $yt
set rcx 9.7
proc rx {i} {global rcx; expr {$rcx+($i-3.5)*0.98}}
set rhy [expr {24.25/2.0+0.24}]
foreach {a b s} {0 1 -1 2 3 -1 4 5 -1 6 7 -1 1 2 1 3 4 1 5 6 1} {
    set y [expr {$yt+$s*$rhy}]
    r m2 [expr {[rx $a]-0.18}] [expr {$y-0.185}] [expr {[rx $b]+0.18}] [expr {$y+0.185}]
}
set yvbn [expr {$yt+$rhy}]
h3 [expr {$XVBN-0.15}] [expr {[rx 0]+0.15}] $yvbn
via2 [rx 0] $yvbn
r m2 [expr {[rx 0]-0.18}] $yvbn [expr {[rx 0]+0.18}] [expr {$yvbn+0.4}]
via2 $XVBN $yvbn
r m2 [expr {[rx 7]-0.18}] $yvbn [expr {[rx 7]+0.18}] 57.15
h3 [expr {$XVBC-0.15}] [expr {[rx 7]+0.15}] 57.0
via2 [rx 7] 57.0
via2 $XVBC 57.0
tap [expr {$rcx-4.70+0.46}] [expr {$yt-10}]

# ---- C1, 0.6 pF MIM: top plate (TopMetal1) = out, bottom plate (Metal5) = nz, each brought down to
# Metal3 by a via stack at the plate's edge (the only Metal4 in the cell)
set p [sg13g2::cap_cmim_defaults]
dict set p w 19.5; dict set p l 19.5; dict set p doports 0
set ccx 25.75
place [magic::gencell_makecell sg13g2::cap_cmim {*}$p] C1 $ccx $yt
# out: TopMetal1 strap to a Metal5 island right of the plate, TopVia1, Via4, Via3
set xo 37.2; set yo [expr {$yt-6}]
r m6 [expr {$ccx+8.75}] [expr {$yo+0.4-0.82}] [expr {$xo+0.82}] [expr {$yo+0.4+0.82}]
r m5 [expr {$xo-0.4}] [expr {$yo-0.5}] [expr {$xo+0.4}] [expr {$yo+0.8}]
r via5 [expr {$xo-0.31}] [expr {$yo+0.09}] [expr {$xo+0.31}] [expr {$yo+0.71}]
r m4 [expr {$xo-0.2}] [expr {$yo-0.45}] [expr {$xo+0.2}] [expr {$yo-0.05}]
r m3 [expr {$xo-0.2}] [expr {$yo-0.45}] [expr {$xo+0.2}] [expr {$yo-0.05}]
r via4 [expr {$xo-0.1}] [expr {$yo-0.35}] [expr {$xo+0.1}] [expr {$yo-0.15}]
r via3 [expr {$xo-0.1}] [expr {$yo-0.35}] [expr {$xo+0.1}] [expr {$yo-0.15}]
# nz: Via4 and Via3 under the plate's top right corner, then Metal2 up to the band above
set xz 34.0; set yz 53.0
r m4 [expr {$xz-0.2}] [expr {$yz-0.2}] [expr {$xz+0.2}] [expr {$yz+0.2}]
r m3 [expr {$xz-0.2}] [expr {$yz-0.2}] [expr {$xz+0.2}] [expr {$yz+0.2}]
r via4 [expr {$xz-0.1}] [expr {$yz-0.1}] [expr {$xz+0.1}] [expr {$yz+0.1}]
r via3 [expr {$xz-0.1}] [expr {$yz-0.1}] [expr {$xz+0.1}] [expr {$yz+0.1}]
r m3 [expr {$xz-0.2}] [expr {$yz-0.7}] [expr {$xz+0.2}] [expr {$yz-0.2}]
via2 $xz [expr {$yz-0.5}]
v2w $xz [expr {$yz-0.65}] [expr {$ytop+3.55}]

# ---- tops, L = 2 um, 24 um fingers, one row each with a dummy at both ends tied to its outer column
set XOUT 93.7; set XN1R 94.5; set XTAIL 145.6
dev T7 sg13_lv_nmos 24 2 22 [expr {38.6+22*2.38/2+0.97}] $yt
dev T13 sg13_lv_nmos 24 2 4 [expr {95.4+4*2.38/2+0.97}] $yt
dev T5 sg13_lv_nmos 24 2 14 [expr {109.4+14*2.38/2+0.97}] $yt
foreach {n last} {T7 21 T13 3 T5 13} {
    tie $n 0 0 1
    tie $n $last [expr {$last+1}] 1
    tap [ring $n] [expr {$yt-10}]
}
h3 [expr {$XVSS-0.15}] [expr {[ring T5]+0.15}] [expr {$yt-10}]
via2 $XVSS [expr {$yt-10}]
# M7T: sources ox, drains out, gates vbc (bottom pads)
h3 [expr {$XOX-0.15}] [expr {[sx T7 22]+0.1}] [expr {$yt-8}]
sdv T7 [concat 0 [seq 1 21 2] 22] [expr {$yt-8}]
via2 $XOX [expr {$yt-8}]
h3 [expr {$xo-0.2}] [expr {$XOUT+0.15}] $yo
sdv T7 [seq 2 20 2] $yo
via2 $XOUT $yo
# M13T's gates (bottom pads) on the same vbc track, carried on to the right past T7's ring
h3 [expr {$XVBC-0.15}] [expr {[gx T13 2]+0.3}] [py T7 -1]
gv T7 [seq 1 20] -1
gv T13 {1 2} -1
via2 $XVBC [py T7 -1]
# M13T: sources rx, drain n1r; M5T: sources tx, drains tail, gates vbn (bottom pads)
h3 [expr {[sx T13 0]-0.1}] [expr {$XRX+0.15}] [expr {$yt-4}]
sdv T13 {0 1 3 4} [expr {$yt-4}]
via2 $XRX [expr {$yt-4}]
h3 [expr {$XN1R-0.15}] [expr {[sx T13 2]+0.1}] [expr {$yt-2}]
sdv T13 2 [expr {$yt-2}]
via2 $XN1R [expr {$yt-2}]
h3 [expr {[sx T5 0]-0.1}] [expr {$XTX+0.15}] $yt
sdv T5 [concat 0 [seq 1 13 2] 14] $yt
via2 $XTX $yt
h3 [expr {[sx T5 2]-0.1}] [expr {$XTAIL+0.15}] [expr {$yt+2}]
sdv T5 [seq 2 12 2] [expr {$yt+2}]
via2 $XTAIL [expr {$yt+2}]
h3 [expr {[gx T5 1]-0.3}] [expr {$XVBNR+0.15}] [py T5 -1]
gv T5 [seq 1 12] -1
via2 $XVBNR [py T5 -1]

# ---- spines
v2w $XVSS 0.5 [expr {$ytop-2.2+0.15}]
v2w $XVBN [expr {[py B0 1]-0.15}] [expr {$yvbn+0.15}]
v2w $XVBC [expr {[py B0 -1]-0.15}] 57.15
v2w $XOX [expr {$yb0+0.35-0.15}] [expr {$yt-8+0.15}]
v2w $XTX [expr {$yb0-0.35-0.15}] [expr {$yt+0.15}]
v2w $XRX [expr {$yb1+1.05-0.15}] [expr {$yt-4+0.15}]
v2w $XVBNR [expr {[py B0 1]-0.15}] [expr {[py T5 -1]+0.15}]
v2w $XOUT [expr {$yo-0.15}] [expr {$H-0.35}]
v2w $XN1R [expr {$yt-2-0.15}] [expr {$ytop+4.22+0.15}]
v2w $XTAIL [expr {$yt+2-0.15}] [expr {$ytop-0.6+0.15}]

# ---- top band, 8 um fingers
dev M10 sg13_lv_nmos 4 0.5 1 [expr {84.98+0.5*0.88+0.97}] $ytop
dev MZ sg13_lv_nmos 10 0.5 2 [expr {88.6+0.88+0.97}] $ytop
# M6 with the replica's M11 (left) and M12 (right) in its own diffusion: M11 is one M6 finger
dev P6 sg13_lv_pmos 8 0.4 24 [expr {95.3+24*0.78/2+0.97}] $ytop
# mirror load M3/M4 as A A B B B B A A between dummies; input pair M1/M2 as D A B B A D
dev P34 sg13_lv_pmos 8 0.4 10 [expr {[right P6]+0.8+10*0.78/2+0.97}] $ytop
dev N12 sg13_lv_nmos 8 1.5 6 [expr {[right P34]+0.8+6*1.88/2+0.97}] $ytop
foreach n {M10 MZ P6 P34} {padgrow $n}
set XN1J [expr {([right P6]+[ring P34]-0.46)/2.0}]
set XNMJ [expr {([right P34]+[ring N12]-0.46)/2.0}]

# vss across the band, tapping the NMOS rings
h3 [expr {$XVSS-0.15}] [expr {[ring N12]+0.15}] [expr {$ytop-2.2}]
via2 $XVSS [expr {$ytop-2.2}]
foreach n {M10 MZ N12} {tap [ring $n] [expr {$ytop-2.2}]}
# vdd: PMOS sources and rings, out to the right edge
h3 [expr {[ring P6]-0.15}] $W [expr {$ytop+3.4}]
foreach n {P6 P34} {tap [ring $n] [expr {$ytop+3.4}]}
sdv P6 [seq 2 22 2] [expr {$ytop+3.4}]
sdv P34 {0 1 3 5 7 9 10} [expr {$ytop+3.4}]
tie P34 0 0 1
tie P34 9 10 1
# out: M6 drains to the out riser
h3 [expr {$XOUT-0.15}] [expr {[sx P6 21]+0.1}] [expr {$ytop+1.0}]
sdv P6 [seq 3 21 2] [expr {$ytop+1.0}]
via2 $XOUT [expr {$ytop+1.0}]
# n1r: M11 diode (with the left dummy), M11/M12 gates on the top pads, M10 source, M13T drain
r m2 [expr {[sx P6 0]-0.1}] [expr {$ytop+3.7}] [gx P6 1] [expr {$ytop+4.365}]
h3 [expr {$XN1R-0.15}] [expr {[gx P6 22]+0.2}] [py P6 1]
gv P6 {1 22} 1
via2 $XN1R [py P6 1]
h3 [expr {[sx M10 1]-0.1}] [expr {$XN1R+0.15}] [expr {$ytop-0.6}]
sdv M10 1 [expr {$ytop-0.6}]
via2 $XN1R [expr {$ytop-0.6}]
# vz: M12 drain (with the right dummy), M10 diode, MZ gates
set XVZ 84.5
tie P6 23 24 1
tie M10 0 0 1
h3 [expr {$XVZ-0.15}] [expr {[sx P6 24]+0.1}] [expr {$ytop-1.4}]
sdv P6 {23 24} [expr {$ytop-1.4}]
sdv M10 0 [expr {$ytop-1.4}]
via2 $XVZ [expr {$ytop-1.4}]
h3 [expr {$XVZ-0.15}] [expr {[gx MZ 1]+0.2}] [py MZ 1]
gv MZ {0 1} 1
via2 $XVZ [py MZ 1]
v2w $XVZ [expr {$ytop-1.4-0.15}] [expr {[py MZ 1]+0.15}]
# nz: MZ drains to C1's bottom plate
h3 [expr {$xz-0.15}] [expr {[sx MZ 2]+0.1}] [expr {$ytop+3.4}]
sdv MZ {0 2} [expr {$ytop+3.4}]
via2 $xz [expr {$ytop+3.4}]
# n1: M6 gates (bottom pads) and MZ source, jog up to the n1 track of M4 and M2
h3 [expr {[sx MZ 1]-0.1}] [expr {$XN1J+0.15}] [py P6 -1]
gv P6 [seq 2 21] -1
sdv MZ 1 [py P6 -1]
v3 $XN1J [expr {[py P6 -1]-0.15}] [expr {$ytop-3.0+0.15}]
h3 [expr {$XN1J-0.15}] [expr {[sx N12 3]+0.1}] [expr {$ytop-3.0}]
sdv P34 {4 6} [expr {$ytop-3.0}]
sdv N12 3 [expr {$ytop-3.0}]
# nm: M3 drains and all load gates (top pads), M1 drains and the pair's dummies
h3 [expr {[gx P34 1]-0.2}] [expr {$XNMJ+0.15}] [py P34 1]
gv P34 [seq 1 8] 1
h3 [expr {[sx P34 2]-0.1}] [expr {[sx N12 6]+0.1}] [expr {$ytop+2.2}]
sdv P34 {2 8} [expr {$ytop+2.2}]
sdv N12 {0 1 5 6} [expr {$ytop+2.2}]
via2 $XNMJ [py P34 1]
via2 $XNMJ [expr {$ytop+2.2}]
v2w $XNMJ [expr {$ytop+2.2-0.15}] [expr {[py P34 1]+0.15}]
tie N12 0 0 -1
tie N12 5 6 -1
# tail: pair sources to M5T drains
h3 [expr {[sx N12 2]-0.1}] [expr {$XTAIL+0.15}] [expr {$ytop-0.6}]
sdv N12 {2 4} [expr {$ytop-0.6}]
via2 $XTAIL [expr {$ytop-0.6}]
# inn: M1 gates on the top pads, straight up to the top edge; inp: M2 gates on the bottom pads, to the
# right edge. inn is the summing node: short, and nowhere beside out.
h3 [expr {[gx N12 1]-0.3}] [expr {[gx N12 4]+0.3}] [py N12 1]
gv N12 {1 4} 1
set xinn [geo N12 0]
v3 $xinn [py N12 1] $H
h3 [expr {[gx N12 2]-0.3}] $W [py N12 -1]
gv N12 {2 3} -1

# ---- pins (Metal3 on the cell's edge), in the schematic's port order
pin inp 1 [expr {$W-1.0}] [expr {[py N12 -1]-0.5}] $W [expr {[py N12 -1]+0.5}]
pin inn 2 [expr {$xinn-0.5}] [expr {$H-1.0}] [expr {$xinn+0.5}] $H
via2 $XOUT [expr {$H-0.5}]
pin out 3 [expr {$XOUT-0.5}] [expr {$H-1.0}] [expr {$XOUT+0.5}] $H
# vbn at the level of halfbias's vbn pin (both cells on one bottom edge): a straight join
h3 0 [expr {$XVBN+0.15}] [py B3 1]
pin vbn 4 0 [expr {[py B3 1]-0.5}] 1.0 [expr {[py B3 1]+0.5}]
pin vdd 5 [expr {$W-2.0}] [expr {$ytop+2.4}] $W [expr {$ytop+4.4}]
pin vss 6 0 0 $W 2.0

select top cell
writeall force
quit -noprompt
