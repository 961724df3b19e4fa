# halfbias: the half's bias branch, drawn from the kit's generators (build/spice/halfbias.spice).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/halfbias.tcl
# XM1B/XM1T are the diode that the op-amp's M5B/M5T, M13B/M13T and M7B/M7T mirror: the same fingers
# (4 um x 12 um bottoms, 24 um x 2 um tops), drawn in the same orientation, with a dummy at each end.
# Wires: M2 vertical, M3 horizontal, no Metal4. Pins: vbn on the right edge (the op-amp sits to the
# right), ib on the left, vdd on the top (no device uses it), vss on the bottom.

source layout/devices.tcl
leaf_folder halfbias

# R1 first, with EXTBlock over its body (rppd_extblock in layout/devices.tcl)
set r1cell [rppd_extblock halfbias 1.0 3.5 1 r1.gds]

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
pin ib 1 0 [expr {[py B 1]-0.5}] 1.0 [expr {[py B 1]+0.5}]
pin vbn 2 [expr {$W-1.0}] [expr {$yvbn-0.5}] $W [expr {$yvbn+0.5}]
pin vdd 3 40.0 [expr {$H-1.0}] 42.0 $H
pin vss 4 0 0 $W 2.0

select top cell
writeall force
quit -noprompt
