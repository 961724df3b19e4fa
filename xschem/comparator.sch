v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM comparator with an NMOS input pair: resets while clk is high, decides on its fall.
q high when inp > inn. q and qb are both low while clr is high, and stay low until a decision:
a late decision gives D = 0, never the previous one.} 80 -1240 0 0 0.3 0.3 {}
C {devices/iopin.sym} 120 -1100 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 120 -1070 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 120 -1040 0 0 {name=p3 lab=clk}
C {devices/iopin.sym} 120 -1010 0 0 {name=p4 lab=clr}
C {devices/iopin.sym} 120 -980 0 0 {name=p5 lab=q}
C {devices/iopin.sym} 120 -950 0 0 {name=p6 lab=qb}
C {devices/iopin.sym} 120 -920 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 120 -890 0 0 {name=p8 lab=vss}
T {CLOCK AND CLEAR} 600 -1110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -1010 0 0 {name=Mck1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -980 2 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 620 -1010 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 660 -1040 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 660 -1010 2 0 {name=l4 lab=vdd}
T {skewed high: ckb rises early on clk's fall;
about 20 fF on the pin} 770 -1022 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -930 0 0 {name=Mck2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -960 2 0 {name=l5 lab=ckb}
C {devices/lab_pin.sym} 620 -930 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 660 -900 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 660 -930 2 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1010 0 0 {name=Mcl1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -980 2 0 {name=l9 lab=clrb}
C {devices/lab_pin.sym} 1380 -1010 0 0 {name=l10 lab=clr}
C {devices/lab_pin.sym} 1420 -1040 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1420 -1010 2 0 {name=l12 lab=vdd}
T {pin load: one small inverter} 1530 -1022 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -930 0 0 {name=Mcl2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -960 2 0 {name=l13 lab=clrb}
C {devices/lab_pin.sym} 1380 -930 0 0 {name=l14 lab=clr}
C {devices/lab_pin.sym} 1420 -900 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1420 -930 2 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -1010 0 0 {name=Mcl3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -980 2 0 {name=l17 lab=clri}
C {devices/lab_pin.sym} 2140 -1010 0 0 {name=l18 lab=clrb}
C {devices/lab_pin.sym} 2180 -1040 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 2180 -1010 2 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -930 0 0 {name=Mcl4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -960 2 0 {name=l21 lab=clri}
C {devices/lab_pin.sym} 2140 -930 0 0 {name=l22 lab=clrb}
C {devices/lab_pin.sym} 2180 -900 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2180 -930 2 0 {name=l24 lab=vss}
T {drives both output NORs} 2290 -942 0 0 0.2 0.2 {}
T {INPUT FILTERS} 2920 -1110 0 0 0.3 0.3 {}
T {Equal RC on both inputs: each comparator's own kickback lands on two equal local caps
(common mode), and the other comparator's, through vs, arrives filtered. Without them vs,
which is light once the plates float, moved by 55 mV when the pair turned on.} 2920 -1085 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2960 -980 0 0 {name=Rf1a w=0.5e-6 l=13.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2960 -1010 2 0 {name=l181 lab=inp}
C {devices/lab_pin.sym} 2960 -950 2 0 {name=l182 lab=rf1_1}
C {sg13g2_pr/rppd.sym} 3080 -980 0 0 {name=Rf1b w=0.5e-6 l=13.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3080 -1010 2 0 {name=l183 lab=rf1_1}
C {devices/lab_pin.sym} 3080 -950 2 0 {name=l184 lab=rf1_2}
C {sg13g2_pr/rppd.sym} 3200 -980 0 0 {name=Rf1c w=0.5e-6 l=13.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3200 -1010 2 0 {name=l185 lab=rf1_2}
C {devices/lab_pin.sym} 3200 -950 2 0 {name=l186 lab=ip}
T {20 kohm: 0.5 x 39.09 um as three equal series segments of 13.03 um, folded
beside the core to keep the cell short (l on the 5 nm grid)} 3330 -992 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3760 -980 0 0 {name=Rf2a w=0.5e-6 l=13.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3760 -1010 2 0 {name=l187 lab=inn}
C {devices/lab_pin.sym} 3760 -950 2 0 {name=l188 lab=rf2_1}
C {sg13g2_pr/rppd.sym} 3880 -980 0 0 {name=Rf2b w=0.5e-6 l=13.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 3880 -1010 2 0 {name=l189 lab=rf2_1}
C {devices/lab_pin.sym} 3880 -950 2 0 {name=l190 lab=rf2_2}
C {sg13g2_pr/rppd.sym} 4000 -980 0 0 {name=Rf2c w=0.5e-6 l=13.03e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 4000 -1010 2 0 {name=l191 lab=rf2_2}
C {devices/lab_pin.sym} 4000 -950 2 0 {name=l192 lab=in}
C {sg13g2_pr/cap_cmim.sym} 2960 -860 0 0 {name=Cf1 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2960 -890 2 0 {name=l29 lab=ip}
C {devices/lab_pin.sym} 2960 -830 2 0 {name=l30 lab=vss}
T {55 fF: tau 1.1 ns, kT/C 0.27 mV rms} 3070 -872 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3760 -860 0 0 {name=Cf2 model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 3760 -890 2 0 {name=l31 lab=in}
C {devices/lab_pin.sym} 3760 -830 2 0 {name=l32 lab=vss}
T {STRONGARM} 600 -840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -560 0 0 {name=M1 l=0.2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -590 2 0 {name=l33 lab=xp}
C {devices/lab_pin.sym} 620 -560 0 0 {name=l34 lab=ip}
C {devices/lab_pin.sym} 660 -530 2 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 660 -560 2 0 {name=l36 lab=vss}
T {input pair 10/0.2: 2 um2, sigma(Vt) 3.9 mV for the pair. L = 0.2 has a lower Vt
than 0.13 here: speed at a 0.54 V common mode at ss_cold} 770 -572 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -560 0 0 {name=M2 l=0.2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -590 2 0 {name=l37 lab=xn}
C {devices/lab_pin.sym} 1380 -560 0 0 {name=l38 lab=in}
C {devices/lab_pin.sym} 1420 -530 2 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1420 -560 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -460 0 0 {name=M11 l=0.2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -490 2 0 {name=l41 lab=ckb}
C {devices/lab_pin.sym} 620 -460 0 0 {name=l42 lab=ip}
C {devices/lab_pin.sym} 660 -430 2 0 {name=l43 lab=ckb}
C {devices/lab_pin.sym} 660 -460 2 0 {name=l44 lab=vss}
T {kickback cancel: same channel as M1, on during reset, released
as ckb rises while M1's channel forms; both inputs, both comparators} 770 -472 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -460 0 0 {name=M12 l=0.2u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -490 2 0 {name=l45 lab=ckb}
C {devices/lab_pin.sym} 1380 -460 0 0 {name=l46 lab=in}
C {devices/lab_pin.sym} 1420 -430 2 0 {name=l47 lab=ckb}
C {devices/lab_pin.sym} 1420 -460 2 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -460 0 0 {name=M0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1200 -490 2 0 {name=l49 lab=tail}
C {devices/lab_pin.sym} 1160 -460 0 0 {name=l50 lab=ckb}
C {devices/lab_pin.sym} 1200 -430 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1200 -460 2 0 {name=l52 lab=vss}
T {tail switch} 1310 -472 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -660 0 0 {name=M3 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -690 2 0 {name=l53 lab=op}
C {devices/lab_pin.sym} 620 -660 0 0 {name=l54 lab=on}
C {devices/lab_pin.sym} 660 -630 2 0 {name=l55 lab=xp}
C {devices/lab_pin.sym} 660 -660 2 0 {name=l56 lab=vss}
T {latch 2u/2u: more gm than the
logic load on op, on (regeneration)} 770 -672 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -660 0 0 {name=M4 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -690 2 0 {name=l57 lab=on}
C {devices/lab_pin.sym} 1380 -660 0 0 {name=l58 lab=op}
C {devices/lab_pin.sym} 1420 -630 2 0 {name=l59 lab=xn}
C {devices/lab_pin.sym} 1420 -660 2 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -760 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -730 2 0 {name=l61 lab=op}
C {devices/lab_pin.sym} 620 -760 0 0 {name=l62 lab=on}
C {devices/lab_pin.sym} 660 -790 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 660 -760 2 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -760 0 0 {name=M6 l=0.13u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -730 2 0 {name=l65 lab=on}
C {devices/lab_pin.sym} 1380 -760 0 0 {name=l66 lab=op}
C {devices/lab_pin.sym} 1420 -790 2 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1420 -760 2 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -760 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -730 2 0 {name=l69 lab=op}
C {devices/lab_pin.sym} 2140 -760 0 0 {name=l70 lab=ckb}
C {devices/lab_pin.sym} 2180 -790 2 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2180 -760 2 0 {name=l72 lab=vdd}
T {reset devices minimum: they load the latch} 2290 -772 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -660 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -630 2 0 {name=l73 lab=on}
C {devices/lab_pin.sym} 2140 -660 0 0 {name=l74 lab=ckb}
C {devices/lab_pin.sym} 2180 -690 2 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 2180 -660 2 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -560 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -530 2 0 {name=l77 lab=xp}
C {devices/lab_pin.sym} 2140 -560 0 0 {name=l78 lab=ckb}
C {devices/lab_pin.sym} 2180 -590 2 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2180 -560 2 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -460 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 -430 2 0 {name=l81 lab=xn}
C {devices/lab_pin.sym} 2140 -460 0 0 {name=l82 lab=ckb}
C {devices/lab_pin.sym} 2180 -490 2 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 2180 -460 2 0 {name=l84 lab=vdd}
T {NAND SR LATCH} 600 -360 0 0 0.3 0.3 {}
T {rdy is low while op and on are both high (reset or no decision yet), which holds x and y high:
the latch stays neutral until one side has fallen. Both falling in the common-mode dip also
leaves x = y = 1 until one side recovers, so the dip cannot set both.} 600 -335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -200 0 0 {name=Ma1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -170 2 0 {name=l85 lab=rdy}
C {devices/lab_pin.sym} 620 -200 0 0 {name=l86 lab=op}
C {devices/lab_pin.sym} 660 -230 2 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 660 -200 2 0 {name=l88 lab=vdd}
T {rdy = !(op & on), strong pull-up: rises early} 770 -212 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -120 0 0 {name=Ma2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 -90 2 0 {name=l89 lab=rdy}
C {devices/lab_pin.sym} 620 -120 0 0 {name=l90 lab=on}
C {devices/lab_pin.sym} 660 -150 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 660 -120 2 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=Ma3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -230 2 0 {name=l93 lab=rdy}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l94 lab=op}
C {devices/lab_pin.sym} 1420 -170 2 0 {name=l95 lab=a1}
C {devices/lab_pin.sym} 1420 -200 2 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -120 0 0 {name=Ma4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -150 2 0 {name=l97 lab=a1}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l98 lab=on}
C {devices/lab_pin.sym} 1420 -90 2 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1420 -120 2 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -20 0 0 {name=Mx1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 10 2 0 {name=l101 lab=x}
C {devices/lab_pin.sym} 620 -20 0 0 {name=l102 lab=op}
C {devices/lab_pin.sym} 660 -50 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 660 -20 2 0 {name=l104 lab=vdd}
T {x = !(op & y & rdy)} 770 -32 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 60 0 0 {name=Mx2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 90 2 0 {name=l105 lab=x}
C {devices/lab_pin.sym} 620 60 0 0 {name=l106 lab=y}
C {devices/lab_pin.sym} 660 30 2 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 660 60 2 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 140 0 0 {name=Mx3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 170 2 0 {name=l109 lab=x}
C {devices/lab_pin.sym} 620 140 0 0 {name=l110 lab=rdy}
C {devices/lab_pin.sym} 660 110 2 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 660 140 2 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -20 0 0 {name=Mx4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -50 2 0 {name=l113 lab=x}
C {devices/lab_pin.sym} 1380 -20 0 0 {name=l114 lab=rdy}
C {devices/lab_pin.sym} 1420 10 2 0 {name=l115 lab=x1}
C {devices/lab_pin.sym} 1420 -20 2 0 {name=l116 lab=vss}
T {rdy arrives last: top of the stack} 1530 -32 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 60 0 0 {name=Mx5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 2 0 {name=l117 lab=x1}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l118 lab=y}
C {devices/lab_pin.sym} 1420 90 2 0 {name=l119 lab=x2}
C {devices/lab_pin.sym} 1420 60 2 0 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 140 0 0 {name=Mx6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 110 2 0 {name=l121 lab=x2}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l122 lab=op}
C {devices/lab_pin.sym} 1420 170 2 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1420 140 2 0 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -20 0 0 {name=My1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 10 2 0 {name=l125 lab=y}
C {devices/lab_pin.sym} 2140 -20 0 0 {name=l126 lab=on}
C {devices/lab_pin.sym} 2180 -50 2 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2180 -20 2 0 {name=l128 lab=vdd}
T {y = !(on & x & rdy)} 2290 -32 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 60 0 0 {name=My2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 90 2 0 {name=l129 lab=y}
C {devices/lab_pin.sym} 2140 60 0 0 {name=l130 lab=x}
C {devices/lab_pin.sym} 2180 30 2 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 2180 60 2 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 140 0 0 {name=My3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 170 2 0 {name=l133 lab=y}
C {devices/lab_pin.sym} 2140 140 0 0 {name=l134 lab=rdy}
C {devices/lab_pin.sym} 2180 110 2 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2180 140 2 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 -20 0 0 {name=My4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 -50 2 0 {name=l137 lab=y}
C {devices/lab_pin.sym} 2900 -20 0 0 {name=l138 lab=rdy}
C {devices/lab_pin.sym} 2940 10 2 0 {name=l139 lab=y1}
C {devices/lab_pin.sym} 2940 -20 2 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 60 0 0 {name=My5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 30 2 0 {name=l141 lab=y1}
C {devices/lab_pin.sym} 2900 60 0 0 {name=l142 lab=x}
C {devices/lab_pin.sym} 2940 90 2 0 {name=l143 lab=y2}
C {devices/lab_pin.sym} 2940 60 2 0 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 140 0 0 {name=My6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 110 2 0 {name=l145 lab=y2}
C {devices/lab_pin.sym} 2900 140 0 0 {name=l146 lab=on}
C {devices/lab_pin.sym} 2940 170 2 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 2940 140 2 0 {name=l148 lab=vss}
T {OUTPUTS: q = !(y | clr), qb = !(x | clr)} 600 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 340 0 0 {name=Mq1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 370 2 0 {name=l149 lab=q}
C {devices/lab_pin.sym} 620 340 0 0 {name=l150 lab=y}
C {devices/lab_pin.sym} 660 310 2 0 {name=l151 lab=q1}
C {devices/lab_pin.sym} 660 340 2 0 {name=l152 lab=vdd}
T {q drives the MDAC's gating inverter, a buf_2 and wiring} 770 328 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 420 0 0 {name=Mq2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 450 2 0 {name=l153 lab=q1}
C {devices/lab_pin.sym} 620 420 0 0 {name=l154 lab=clri}
C {devices/lab_pin.sym} 660 390 2 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 660 420 2 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 340 0 0 {name=Mq3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 310 2 0 {name=l157 lab=q}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l158 lab=y}
C {devices/lab_pin.sym} 1420 370 2 0 {name=l159 lab=vss}
C {devices/lab_pin.sym} 1420 340 2 0 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 420 0 0 {name=Mq4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 390 2 0 {name=l161 lab=q}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l162 lab=clri}
C {devices/lab_pin.sym} 1420 450 2 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1420 420 2 0 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 340 0 0 {name=Mb1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 370 2 0 {name=l165 lab=qb}
C {devices/lab_pin.sym} 2140 340 0 0 {name=l166 lab=x}
C {devices/lab_pin.sym} 2180 310 2 0 {name=l167 lab=b1}
C {devices/lab_pin.sym} 2180 340 2 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 420 0 0 {name=Mb2 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2180 450 2 0 {name=l169 lab=b1}
C {devices/lab_pin.sym} 2140 420 0 0 {name=l170 lab=clri}
C {devices/lab_pin.sym} 2180 390 2 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2180 420 2 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 340 0 0 {name=Mb3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 310 2 0 {name=l173 lab=qb}
C {devices/lab_pin.sym} 2900 340 0 0 {name=l174 lab=x}
C {devices/lab_pin.sym} 2940 370 2 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2940 340 2 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 420 0 0 {name=Mb4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2940 390 2 0 {name=l177 lab=qb}
C {devices/lab_pin.sym} 2900 420 0 0 {name=l178 lab=clri}
C {devices/lab_pin.sym} 2940 450 2 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 2940 420 2 0 {name=l180 lab=vss}
