v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -1300 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 40 -1270 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 40 -1240 0 0 {name=p3 lab=out}
C {devices/iopin.sym} 40 -1210 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} 40 -1180 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 40 -1150 0 0 {name=p6 lab=vss}
T {INPUT PAIR AND MIRROR LOAD} 180 -1270 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -1200 0 0 {name=M1 l=1.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1230 0 1 {name=l1 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 280 -1200 0 0 {name=l2 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 -1170 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 -1200 0 1 {name=l4 sig_type=std_logic lab=vss}
T {inn on the diode side, so out inverts inn} 240 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -1200 0 0 {name=M2 l=1.5u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -1230 0 1 {name=l5 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 760 -1200 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 800 -1170 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 800 -1200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {L = 1.5 for gain, W x L held to 24 um2: Cin
about 67 fF, beta 0.45} 720 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -1200 0 0 {name=M3 l=0.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1170 0 1 {name=l9 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1240 -1200 0 0 {name=l10 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1280 -1230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -1200 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {M6 fingers, same density: low Vsg leaves Vds to
the pair} 1200 -1155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -1200 0 0 {name=M4 l=0.4u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 -1170 0 1 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1720 -1200 0 0 {name=l14 sig_type=std_logic lab=nm}
C {devices/lab_pin.sym} 1760 -1230 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -1200 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {TAIL: SELF-CASCODE UNITS OF 2.5 UA (FAST), AS IN HALFBIAS} 180 -1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -970 0 0 {name=M5B l=12u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l17 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 280 -970 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 -940 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l20 sig_type=std_logic lab=vss}
T {12 units: 30 uA fast, 7.5 uA slow, GBW above 40
MHz at ss_cold} 240 -925 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -970 0 0 {name=M5T l=2u w=288u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -1000 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 760 -970 0 0 {name=l22 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 -940 0 1 {name=l23 sig_type=std_logic lab=tx}
C {devices/lab_pin.sym} 800 -970 0 1 {name=l24 sig_type=std_logic lab=vss}
T {top W/L 36 times the bottom: bottom Vds near 0.2
V} 720 -925 0 0 0.2 0.2 {}
T {SINK GATE LINE} 180 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -740 0 0 {name=R1a w=0.5e-6 l=24.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -770 0 1 {name=l25a sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 -710 0 1 {name=l26a sig_type=std_logic lab=r1_1}
C {sg13g2_pr/rppd.sym} 400 -740 0 0 {name=R1b w=0.5e-6 l=24.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -770 0 1 {name=l25b sig_type=std_logic lab=r1_1}
C {devices/lab_pin.sym} 400 -710 0 1 {name=l26b sig_type=std_logic lab=r1_2}
C {sg13g2_pr/rppd.sym} 500 -740 0 0 {name=R1c w=0.5e-6 l=24.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -770 0 1 {name=l25c sig_type=std_logic lab=r1_2}
C {devices/lab_pin.sym} 500 -710 0 1 {name=l26c sig_type=std_logic lab=r1_3}
C {sg13g2_pr/rppd.sym} 600 -740 0 0 {name=R1d w=0.5e-6 l=24.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -770 0 1 {name=l25d sig_type=std_logic lab=r1_3}
C {devices/lab_pin.sym} 600 -710 0 1 {name=l26d sig_type=std_logic lab=r1_4}
C {sg13g2_pr/rppd.sym} 700 -740 0 0 {name=R1e w=0.5e-6 l=24.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 700 -770 0 1 {name=l25e sig_type=std_logic lab=r1_4}
C {devices/lab_pin.sym} 700 -710 0 1 {name=l26e sig_type=std_logic lab=r1_5}
C {sg13g2_pr/rppd.sym} 800 -740 0 0 {name=R1f w=0.5e-6 l=24.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 800 -770 0 1 {name=l25f sig_type=std_logic lab=r1_5}
C {devices/lab_pin.sym} 800 -710 0 1 {name=l26f sig_type=std_logic lab=r1_6}
C {sg13g2_pr/rppd.sym} 900 -740 0 0 {name=R1g w=0.5e-6 l=24.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -770 0 1 {name=l25g sig_type=std_logic lab=r1_6}
C {devices/lab_pin.sym} 900 -710 0 1 {name=l26g sig_type=std_logic lab=r1_7}
C {sg13g2_pr/rppd.sym} 1000 -740 0 0 {name=R1h w=0.5e-6 l=24.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1000 -770 0 1 {name=l25h sig_type=std_logic lab=r1_7}
C {devices/lab_pin.sym} 1000 -710 0 1 {name=l26h sig_type=std_logic lab=vbc}
T {100 kohm. Output steps kick the sink gates
through their Cgd, about 15 pF of gates hold it;
the tail must not see it. Drawn as 8 equal series
segments of 24.25 um (194 um in all): one bar is too
long to place; LVS merges resistors in series} 240 -695 0 0 0.2 0.2 {}
T {SECOND STAGE} 180 -580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -510 0 0 {name=M6 l=0.4u w=160u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l27 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 280 -510 0 0 {name=l28 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 320 -540 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {20 fingers at 2.5 uA, 0.125 uA/sq: gm/Id near
20. L = 0.4: Cgs against gain, for the unity-
gain PM} 240 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -510 0 0 {name=M7B l=12u w=80u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -540 0 1 {name=l31 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 760 -510 0 0 {name=l32 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 800 -480 0 1 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 -510 0 1 {name=l34 sig_type=std_logic lab=vss}
T {20 units: 50 uA fast, 12.5 uA slow. Bottom 4/12,
48 um2 a unit: about 0.5% sigma against the bias
branch} 720 -465 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -510 0 0 {name=M7T l=2u w=480u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -540 0 1 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1240 -510 0 0 {name=l36 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1280 -480 0 1 {name=l37 sig_type=std_logic lab=ox}
C {devices/lab_pin.sym} 1280 -510 0 1 {name=l38 sig_type=std_logic lab=vss}
T {self-cascode: ratio held from 0.3 to 0.9 V out,
-1% at 0.31 V (ff_hot, fast)} 1200 -465 0 0 0.2 0.2 {}
T {MILLER CAPACITOR AND TRIODE NULLING DEVICE} 180 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -280 0 0 {name=C1 model=cap_cmim w=19.5e-6 l=19.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -310 0 1 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 -250 0 1 {name=l40 sig_type=std_logic lab=nz}
T {0.6 pF: GBW about 55 MHz at tt with gm1 near 240
uS} 240 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -280 0 0 {name=MZ l=0.5u w=20u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -310 0 1 {name=l41 sig_type=std_logic lab=nz}
C {devices/lab_pin.sym} 760 -280 0 0 {name=l42 sig_type=std_logic lab=vz}
C {devices/lab_pin.sym} 800 -250 0 1 {name=l43 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 800 -280 0 1 {name=l44 sig_type=std_logic lab=vss}
T {triode at the Vgs of M10: Rz about 4/gm of M6 in
both ranges} 720 -235 0 0 0.2 0.2 {}
T {NULLING GATE REPLICA: M11 IS ONE M6 FINGER, M10 SITS ON ITS DRAIN LIKE MZ ON N1} 180 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -50 0 0 {name=M11 l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l45 sig_type=std_logic lab=n1r}
C {devices/lab_pin.sym} 280 -50 0 0 {name=l46 sig_type=std_logic lab=n1r}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {Vsg of M6} 240 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -50 0 0 {name=M12 l=0.4u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 800 -20 0 1 {name=l49 sig_type=std_logic lab=vz}
C {devices/lab_pin.sym} 760 -50 0 0 {name=l50 sig_type=std_logic lab=n1r}
C {devices/lab_pin.sym} 800 -80 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -50 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -50 0 0 {name=M10 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -80 0 1 {name=l53 sig_type=std_logic lab=vz}
C {devices/lab_pin.sym} 1240 -50 0 0 {name=l54 sig_type=std_logic lab=vz}
C {devices/lab_pin.sym} 1280 -20 0 1 {name=l55 sig_type=std_logic lab=n1r}
C {devices/lab_pin.sym} 1280 -50 0 1 {name=l56 sig_type=std_logic lab=vss}
T {wide for a low Vgs; M12 still ends near triode,
Rz stays 3.5 to 6 over 1/gm of M6} 1200 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 -50 0 0 {name=M13B l=12u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 -80 0 1 {name=l57 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 1720 -50 0 0 {name=l58 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1760 -20 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -50 0 1 {name=l60 sig_type=std_logic lab=vss}
T {2 units: M11 plus M12; on the filtered vbc, so that the
replica follows M6 when FAST changes the bias} 1680 -5 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2220 -50 0 0 {name=M13T l=2u w=48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2240 -80 0 1 {name=l61 sig_type=std_logic lab=n1r}
C {devices/lab_pin.sym} 2200 -50 0 0 {name=l62 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 2240 -20 0 1 {name=l63 sig_type=std_logic lab=rx}
C {devices/lab_pin.sym} 2240 -50 0 1 {name=l64 sig_type=std_logic lab=vss}
