v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -420 -1100 0 0 {name=p1 lab=ph}
C {devices/opin.sym} -420 -1070 0 0 {name=p2 lab=ck1}
C {devices/opin.sym} -420 -1040 0 0 {name=p3 lab=ck1e}
C {devices/opin.sym} -420 -1010 0 0 {name=p4 lab=ck2}
C {devices/opin.sym} -420 -980 0 0 {name=p5 lab=ck2e}
C {devices/ipin.sym} -420 -890 0 0 {name=p8 lab=rest}
C {devices/iopin.sym} -420 -950 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -420 -920 0 0 {name=p7 lab=vss}
T {Two-phase non-overlapping clocks from PH. Each side is a NOR that waits for the other side's
output to fall, a common delay Ra Ca, then a split: the early path e and the late path l (Rb Cb).
ck = l, ck_e = e AND l: ck_e rises with ck and falls one Rb Cb earlier (the comparators' lead).
t_nov = NOR + Ra Ca + Rb Cb + drivers, about 1.9 ns at tt; most of it is RC, which moves
+-20% over the corners against about 2x for gate delays (2.9 ns ss_cold, 1.4 ns ff_hot).} 200 -1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -700 0 0 {name=MI0P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -130 -670 0 1 {name=l15 lab=phb}
C {devices/lab_pin.sym} -170 -700 0 0 {name=l16 lab=ph}
C {devices/lab_pin.sym} -130 -730 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -130 -700 0 1 {name=l18 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -530 0 0 {name=MI0N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -130 -560 0 1 {name=l20 lab=phb}
C {devices/lab_pin.sym} -170 -530 0 0 {name=l21 lab=ph}
C {devices/lab_pin.sym} -130 -500 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -130 -530 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 0 0 0 {name=MI1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} -130 30 0 1 {name=l25 lab=phd}
C {devices/lab_pin.sym} -170 0 0 0 {name=l26 lab=phb}
C {devices/lab_pin.sym} -130 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} -130 0 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 170 0 0 {name=MI1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} -130 140 0 1 {name=l30 lab=phd}
C {devices/lab_pin.sym} -170 170 0 0 {name=l31 lab=phb}
C {devices/lab_pin.sym} -130 200 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} -130 170 0 1 {name=l33 lab=vss}
T {PH from the kit buf_2: 0.5/1 um
keeps its load light; phd
matches phb's delay for side 2} -210 -460 0 0 0.2 0.2 {}
T {side 1: ck1 high while PH high (A samples, B amplifies)} 140 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -700 0 0 {name=MP1A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -670 0 1 {name=l37 lab=p1}
C {devices/lab_pin.sym} 180 -700 0 0 {name=l38 lab=phb}
C {devices/lab_pin.sym} 220 -730 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 220 -700 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -590 0 0 {name=MP1B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -560 0 1 {name=l42 lab=x1}
C {devices/lab_pin.sym} 180 -590 0 0 {name=l43 lab=ck2}
C {devices/lab_pin.sym} 220 -620 0 1 {name=l44 lab=p1}
C {devices/lab_pin.sym} 220 -590 0 1 {name=l45 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -450 0 0 {name=MN1A
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l47 lab=x1}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l48 lab=phb}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 -450 0 0 {name=MN1B
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 390 -480 0 1 {name=l52 lab=x1}
C {devices/lab_pin.sym} 350 -450 0 0 {name=l53 lab=ck2}
C {devices/lab_pin.sym} 390 -420 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 390 -450 0 1 {name=l55 lab=vss}
T {NOR: x1 rises only once ck2 has
fallen (fed back from the loaded
output). Series PMOS 2 um each
against 0.5 um NMOS: even edges} 140 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -700 0 0 {name=MA1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l58 lab=a1}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l59 lab=x1}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l61 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -530 0 0 {name=MA1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l63 lab=a1}
C {devices/lab_pin.sym} 580 -530 0 0 {name=l64 lab=x1}
C {devices/lab_pin.sym} 620 -500 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l66 lab=vss}
T {1/2 um: ~2 kohm on,
small beside Ra, so
the delay is R C} 540 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 -680 0 0 {name=RA1 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 -710 0 0 {name=l69 lab=a1}
C {devices/lab_pin.sym} 880 -650 0 0 {name=l70 lab=ra1}
C {sg13g2_pr/cap_cmim.sym} 880 -530 0 0 {name=CA1 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l72 lab=ra1}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l73 lab=vss}
T {Ra 5.2 kohm (0.5 x 10 um)
Ca 74 fF (7 x 7 um):
~0.35 ns common to ck, ck_e} 820 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -700 0 0 {name=MB1P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -670 0 1 {name=l76 lab=b1}
C {devices/lab_pin.sym} 1140 -700 0 0 {name=l77 lab=ra1}
C {devices/lab_pin.sym} 1180 -730 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1180 -700 0 1 {name=l79 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -530 0 0 {name=MB1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 -560 0 1 {name=l81 lab=b1}
C {devices/lab_pin.sym} 1140 -530 0 0 {name=l82 lab=ra1}
C {devices/lab_pin.sym} 1180 -500 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1180 -530 0 1 {name=l84 lab=vss}
T {0.5/1.2 um: trips near
vdd/2, so rise and fall
of the ramp take alike} 1100 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 -700 0 0 {name=MC1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -670 0 1 {name=l87 lab=c1}
C {devices/lab_pin.sym} 1420 -700 0 0 {name=l88 lab=b1}
C {devices/lab_pin.sym} 1460 -730 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1460 -700 0 1 {name=l90 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 -530 0 0 {name=MC1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 -560 0 1 {name=l92 lab=c1}
C {devices/lab_pin.sym} 1420 -530 0 0 {name=l93 lab=b1}
C {devices/lab_pin.sym} 1460 -500 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1460 -530 0 1 {name=l95 lab=vss}
T {1/2 um: drives Rb
and the early path} 1380 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -700 0 0 {name=ME1P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -670 0 1 {name=l98 lab=e1}
C {devices/lab_pin.sym} 1700 -700 0 0 {name=l99 lab=c1}
C {devices/lab_pin.sym} 1740 -730 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1740 -700 0 1 {name=l101 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -530 0 0 {name=ME1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -560 0 1 {name=l103 lab=e1}
C {devices/lab_pin.sym} 1700 -530 0 0 {name=l104 lab=c1}
C {devices/lab_pin.sym} 1740 -500 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1740 -530 0 1 {name=l106 lab=vss}
T {early path e1:
0.5/1 um} 1660 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -680 0 0 {name=RB1 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -710 0 0 {name=l109 lab=c1}
C {devices/lab_pin.sym} 2000 -650 0 0 {name=l110 lab=rb1}
C {sg13g2_pr/cap_cmim.sym} 2000 -530 0 0 {name=CB1 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -560 0 0 {name=l112 lab=rb1}
C {devices/lab_pin.sym} 2000 -500 0 0 {name=l113 lab=vss}
T {Rb 15.7 kohm (0.5 x 30 um)
Cb 74 fF (7 x 7 um): the
lead, 1.3 ns at tt} 1940 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -700 0 0 {name=ML1P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -670 0 1 {name=l116 lab=l1}
C {devices/lab_pin.sym} 2260 -700 0 0 {name=l117 lab=rb1}
C {devices/lab_pin.sym} 2300 -730 0 1 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2300 -700 0 1 {name=l119 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 -530 0 0 {name=ML1N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 -560 0 1 {name=l121 lab=l1}
C {devices/lab_pin.sym} 2260 -530 0 0 {name=l122 lab=rb1}
C {devices/lab_pin.sym} 2300 -500 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2300 -530 0 1 {name=l124 lab=vss}
T {late path l1:
0.5/1.2 um, trips
near vdd/2} 2220 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -700 0 0 {name=MD1P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -670 0 1 {name=l127 lab=d1}
C {devices/lab_pin.sym} 2540 -700 0 0 {name=l128 lab=l1}
C {devices/lab_pin.sym} 2580 -730 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2580 -700 0 1 {name=l130 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 -530 0 0 {name=MD1N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -560 0 1 {name=l132 lab=d1}
C {devices/lab_pin.sym} 2540 -530 0 0 {name=l133 lab=l1}
C {devices/lab_pin.sym} 2580 -500 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 2580 -530 0 1 {name=l135 lab=vss}
T {predriver 1/2 um,
fan-out 6} 2500 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -700 0 0 {name=MO1P
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 -670 0 1 {name=l138 lab=ck1}
C {devices/lab_pin.sym} 2820 -700 0 0 {name=l139 lab=d1}
C {devices/lab_pin.sym} 2860 -730 0 1 {name=l140 lab=vdd}
C {devices/lab_pin.sym} 2860 -700 0 1 {name=l141 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -530 0 0 {name=MO1N
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 -560 0 1 {name=l143 lab=ck1}
C {devices/lab_pin.sym} 2820 -530 0 0 {name=l144 lab=d1}
C {devices/lab_pin.sym} 2860 -500 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 2860 -530 0 1 {name=l146 lab=vss}
T {driver 3/6 um, 2 fingers:
~120 fF (gates in both
halves, 100 um wire),
0.17 ns 10-90% at tt} 2780 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -700 0 0 {name=MG1C
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 -670 0 1 {name=l149 lab=q1}
C {devices/lab_pin.sym} 3160 -700 0 0 {name=l150 lab=e1}
C {devices/lab_pin.sym} 3200 -730 0 1 {name=l151 lab=r1}
C {devices/lab_pin.sym} 3200 -700 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 -700 0 0 {name=MG1D
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3370 -670 0 1 {name=l154 lab=q1}
C {devices/lab_pin.sym} 3330 -700 0 0 {name=l155 lab=l1}
C {devices/lab_pin.sym} 3370 -730 0 1 {name=l156 lab=r1}
C {devices/lab_pin.sym} 3370 -700 0 1 {name=l157 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -570 0 0 {name=MG1A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 -600 0 1 {name=l159 lab=q1}
C {devices/lab_pin.sym} 3160 -570 0 0 {name=l160 lab=e1}
C {devices/lab_pin.sym} 3200 -540 0 1 {name=l161 lab=s1}
C {devices/lab_pin.sym} 3200 -570 0 1 {name=l162 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 -450 0 0 {name=MG1B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 -480 0 1 {name=l164 lab=s1}
C {devices/lab_pin.sym} 3160 -450 0 0 {name=l165 lab=l1}
C {devices/lab_pin.sym} 3200 -420 0 1 {name=l166 lab=vss}
C {devices/lab_pin.sym} 3200 -450 0 1 {name=l167 lab=vss}
T {NAND(e, l): its delay
matches ck's predriver,
so ck_e rises with ck.
1 um series NMOS} 3120 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 -700 0 0 {name=MQ1P
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 -670 0 1 {name=l170 lab=ck1e}
C {devices/lab_pin.sym} 3560 -700 0 0 {name=l171 lab=q1}
C {devices/lab_pin.sym} 3600 -730 0 1 {name=l172 lab=vdd}
C {devices/lab_pin.sym} 3600 -700 0 1 {name=l173 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 -530 0 0 {name=MQ1N
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 -560 0 1 {name=l175 lab=ck1e}
C {devices/lab_pin.sym} 3560 -530 0 0 {name=l176 lab=q1}
C {devices/lab_pin.sym} 3600 -500 0 1 {name=l177 lab=vss}
C {devices/lab_pin.sym} 3600 -530 0 1 {name=l178 lab=vss}
T {driver of ck1e:
as ck1's} 3520 -460 0 0 0.2 0.2 {}
T {side 2: ck2 high while PH low (B samples, A amplifies)} 140 -110 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP2A
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 30 0 1 {name=l182 lab=p2}
C {devices/lab_pin.sym} 180 0 0 0 {name=l183 lab=phd}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l184 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l185 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 110 0 0 {name=MP2B
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 140 0 1 {name=l187 lab=x2}
C {devices/lab_pin.sym} 180 110 0 0 {name=l188 lab=ck1}
C {devices/lab_pin.sym} 220 80 0 1 {name=l189 lab=p2}
C {devices/lab_pin.sym} 220 110 0 1 {name=l190 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=MN2A
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 220 220 0 1 {name=l192 lab=x2}
C {devices/lab_pin.sym} 180 250 0 0 {name=l193 lab=phd}
C {devices/lab_pin.sym} 220 280 0 1 {name=l194 lab=vss}
C {devices/lab_pin.sym} 220 250 0 1 {name=l195 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 370 250 0 0 {name=MN2B
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 390 220 0 1 {name=l197 lab=x2}
C {devices/lab_pin.sym} 350 250 0 0 {name=l198 lab=ck1}
C {devices/lab_pin.sym} 390 280 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 390 250 0 1 {name=l200 lab=vss}
T {NOR: x2 rises only once ck1 has
fallen (fed back from the loaded
output). Series PMOS 2 um each
against 0.5 um NMOS: even edges} 140 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MA2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 30 0 1 {name=l203 lab=a2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l204 lab=x2}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l205 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l206 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 170 0 0 {name=MA2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 620 140 0 1 {name=l208 lab=a2}
C {devices/lab_pin.sym} 580 170 0 0 {name=l209 lab=x2}
C {devices/lab_pin.sym} 620 200 0 1 {name=l210 lab=vss}
C {devices/lab_pin.sym} 620 170 0 1 {name=l211 lab=vss}
T {1/2 um: ~2 kohm on,
small beside Ra, so
the delay is R C} 540 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 20 0 0 {name=RA2 w=0.5e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 880 -10 0 0 {name=l214 lab=a2}
C {devices/lab_pin.sym} 880 50 0 0 {name=l215 lab=ra2}
C {sg13g2_pr/cap_cmim.sym} 880 170 0 0 {name=CA2 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 880 140 0 0 {name=l217 lab=ra2}
C {devices/lab_pin.sym} 880 200 0 0 {name=l218 lab=vss}
T {Ra 5.2 kohm (0.5 x 10 um)
Ca 74 fF (7 x 7 um):
~0.35 ns common to ck, ck_e} 820 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 0 0 0 {name=MB2P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 30 0 1 {name=l221 lab=b2}
C {devices/lab_pin.sym} 1140 0 0 0 {name=l222 lab=ra2}
C {devices/lab_pin.sym} 1180 -30 0 1 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 170 0 0 {name=MB2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1180 140 0 1 {name=l226 lab=b2}
C {devices/lab_pin.sym} 1140 170 0 0 {name=l227 lab=ra2}
C {devices/lab_pin.sym} 1180 200 0 1 {name=l228 lab=vss}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l229 lab=vss}
T {0.5/1.2 um: trips near
vdd/2, so rise and fall
of the ramp take alike} 1100 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 0 0 0 {name=MC2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 30 0 1 {name=l232 lab=c2}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l233 lab=b2}
C {devices/lab_pin.sym} 1460 -30 0 1 {name=l234 lab=vdd}
C {devices/lab_pin.sym} 1460 0 0 1 {name=l235 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 170 0 0 {name=MC2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1460 140 0 1 {name=l237 lab=c2}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l238 lab=b2}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1460 170 0 1 {name=l240 lab=vss}
T {1/2 um: drives Rb
and the early path} 1380 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 0 0 0 {name=ME2P
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 30 0 1 {name=l243 lab=e2}
C {devices/lab_pin.sym} 1700 0 0 0 {name=l244 lab=c2}
C {devices/lab_pin.sym} 1740 -30 0 1 {name=l245 lab=vdd}
C {devices/lab_pin.sym} 1740 0 0 1 {name=l246 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 170 0 0 {name=ME2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 140 0 1 {name=l248 lab=e2}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l249 lab=c2}
C {devices/lab_pin.sym} 1740 200 0 1 {name=l250 lab=vss}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l251 lab=vss}
T {early path e2:
0.5/1 um} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 20 0 0 {name=RB2 w=0.5e-6 l=30e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -10 0 0 {name=l254 lab=c2}
C {devices/lab_pin.sym} 2000 50 0 0 {name=l255 lab=rb2}
C {sg13g2_pr/cap_cmim.sym} 2000 170 0 0 {name=CB2 model=cap_cmim w=7.0e-6 l=7.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 140 0 0 {name=l257 lab=rb2}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l258 lab=vss}
T {Rb 15.7 kohm (0.5 x 30 um)
Cb 74 fF (7 x 7 um): the
lead, 1.3 ns at tt} 1940 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 0 0 0 {name=ML2P
l=0.13u
w=1.2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l261 lab=l2}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l262 lab=rb2}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l263 lab=vdd}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l264 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 170 0 0 {name=ML2N
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2300 140 0 1 {name=l266 lab=l2}
C {devices/lab_pin.sym} 2260 170 0 0 {name=l267 lab=rb2}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l268 lab=vss}
C {devices/lab_pin.sym} 2300 170 0 1 {name=l269 lab=vss}
T {late path l2:
0.5/1.2 um, trips
near vdd/2} 2220 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 0 0 0 {name=MD2P
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 30 0 1 {name=l272 lab=d2}
C {devices/lab_pin.sym} 2540 0 0 0 {name=l273 lab=l2}
C {devices/lab_pin.sym} 2580 -30 0 1 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 2580 0 0 1 {name=l275 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 170 0 0 {name=MD2N
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 140 0 1 {name=l277 lab=d2}
C {devices/lab_pin.sym} 2540 170 0 0 {name=l278 lab=l2}
C {devices/lab_pin.sym} 2580 200 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 2580 170 0 1 {name=l280 lab=vss}
T {predriver 1/2 um,
fan-out 6} 2500 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 0 0 0 {name=MO2P
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 30 0 1 {name=l283 lab=ck2}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l284 lab=d2}
C {devices/lab_pin.sym} 2860 -30 0 1 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 2860 0 0 1 {name=l286 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 170 0 0 {name=MO2N
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 2860 140 0 1 {name=l288 lab=ck2}
C {devices/lab_pin.sym} 2820 170 0 0 {name=l289 lab=d2}
C {devices/lab_pin.sym} 2860 200 0 1 {name=l290 lab=vss}
C {devices/lab_pin.sym} 2860 170 0 1 {name=l291 lab=vss}
T {driver 3/6 um, 2 fingers:
~120 fF (gates in both
halves, 100 um wire),
0.17 ns 10-90% at tt} 2780 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 0 0 0 {name=MG2C
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 30 0 1 {name=l294 lab=q2}
C {devices/lab_pin.sym} 3160 0 0 0 {name=l295 lab=e2}
C {devices/lab_pin.sym} 3200 -30 0 1 {name=l296 lab=r2}
C {devices/lab_pin.sym} 3200 0 0 1 {name=l297 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3350 0 0 0 {name=MG2D
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3370 30 0 1 {name=l299 lab=q2}
C {devices/lab_pin.sym} 3330 0 0 0 {name=l300 lab=l2}
C {devices/lab_pin.sym} 3370 -30 0 1 {name=l301 lab=r2}
C {devices/lab_pin.sym} 3370 0 0 1 {name=l302 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 130 0 0 {name=MG2A
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 100 0 1 {name=l304 lab=q2}
C {devices/lab_pin.sym} 3160 130 0 0 {name=l305 lab=e2}
C {devices/lab_pin.sym} 3200 160 0 1 {name=l306 lab=s2}
C {devices/lab_pin.sym} 3200 130 0 1 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3180 250 0 0 {name=MG2B
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 220 0 1 {name=l309 lab=s2}
C {devices/lab_pin.sym} 3160 250 0 0 {name=l310 lab=l2}
C {devices/lab_pin.sym} 3200 280 0 1 {name=l311 lab=vss}
C {devices/lab_pin.sym} 3200 250 0 1 {name=l312 lab=vss}
T {NAND(e, l): its delay
matches ck's predriver,
so ck_e rises with ck.
1 um series NMOS} 3120 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3580 0 0 0 {name=MQ2P
l=0.13u
w=6u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 30 0 1 {name=l315 lab=ck2e}
C {devices/lab_pin.sym} 3560 0 0 0 {name=l316 lab=q2}
C {devices/lab_pin.sym} 3600 -30 0 1 {name=l317 lab=vdd}
C {devices/lab_pin.sym} 3600 0 0 1 {name=l318 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3580 170 0 0 {name=MQ2N
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3600 140 0 1 {name=l320 lab=ck2e}
C {devices/lab_pin.sym} 3560 170 0 0 {name=l321 lab=q2}
C {devices/lab_pin.sym} 3600 200 0 1 {name=l322 lab=vss}
C {devices/lab_pin.sym} 3600 170 0 1 {name=l323 lab=vss}
T {driver of ck2e:
as ck2's} 3520 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -900 0 0 {name=MG1E
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 -870 0 1 {name=lmg1ed lab=r1}
C {devices/lab_pin.sym} 3160 -900 0 0 {name=lmg1eg lab=rest}
C {devices/lab_pin.sym} 3200 -930 0 1 {name=lmg1es lab=vdd}
C {devices/lab_pin.sym} 3200 -900 0 1 {name=lmg1eb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -900 0 0 {name=MG1F
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -930 0 1 {name=lmg1fd lab=q1}
C {devices/lab_pin.sym} 3380 -900 0 0 {name=lmg1fg lab=rest}
C {devices/lab_pin.sym} 3420 -870 0 1 {name=lmg1fs lab=vss}
C {devices/lab_pin.sym} 3420 -900 0 1 {name=lmg1fb lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3180 -200 0 0 {name=MG2E
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3200 -170 0 1 {name=lmg2ed lab=r2}
C {devices/lab_pin.sym} 3160 -200 0 0 {name=lmg2eg lab=rest}
C {devices/lab_pin.sym} 3200 -230 0 1 {name=lmg2es lab=vdd}
C {devices/lab_pin.sym} 3200 -200 0 1 {name=lmg2eb lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 -200 0 0 {name=MG2F
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 3420 -230 0 1 {name=lmg2fd lab=q2}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=lmg2fg lab=rest}
C {devices/lab_pin.sym} 3420 -170 0 1 {name=lmg2fs lab=vss}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=lmg2fb lab=vss}
T {While rest is high both early clocks stay high, so each half's summing node sits on its
op-amp output and neither op-amp rails. The 4 um series PMOS keeps the early fall of
ck_e within 0.1 ns of its timing without rest.} 3120 -1000 0 0 0.2 0.2 {}
