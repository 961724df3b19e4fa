Clock generator: non-overlap and early lead with both halves' gate loads
* PH comes as in the converter: the sequencer's edge (1 ns, through 50 ohm) into a kit buf_2.
* Each output drives, in each half, the MDAC's local inverter (about 30 fF), a comparator's clock
* and its clear (about 10 fF each), plus about 100 um of wire (estimate: 20 fF).
* Measured in the third PH period, after the first two have settled the loop:
*   tnov_ns: ck1 fall to ck2 rise, then ck2 fall to ck1 rise (50% points)
*   lead_ns: ck1e fall to ck1 fall, then ck2e fall to ck2 fall
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 fast=1
.param tph={500n - 375n*fast}
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/spice/clkgen.spice

vsup vdd 0 {vdd}

vph phs 0 pulse(0 {vdd} 20n 1n 1n {tph - 1n} {2*tph})
rph phs pha 50
xbuf ph pha vdd 0 sg13g2_buf_2

vrest rest0 0 0
rrest rest0 rest 50
xdut ph ck1 ck1e ck2 ck2e rest vdd 0 clkgen

* one half's gates on a clock line: MDAC inverter 30 fF, comparator clock and clear 10 fF each
.subckt halfload ck vdd vss
xmdn md ck vss vss sg13_lv_nmos w=5.2u l=0.13u ng=2 m=1
xmdp md ck vdd vdd sg13_lv_pmos w=10.4u l=0.13u ng=2 m=1
xckn kc ck vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 m=1
xckp kc ck vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
xcln kl ck vss vss sg13_lv_nmos w=1.75u l=0.13u ng=1 m=1
xclp kl ck vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 m=1
.ends

xla1 ck1 vdd 0 halfload
xlb1 ck1 vdd 0 halfload
xla2 ck1e vdd 0 halfload
xlb2 ck1e vdd 0 halfload
xla3 ck2 vdd 0 halfload
xlb3 ck2 vdd 0 halfload
xla4 ck2e vdd 0 halfload
xlb4 ck2e vdd 0 halfload
* wire to both halves, about 100 um: estimate
xw1 ck1 0 cparasitic c=20f
xw2 ck1e 0 cparasitic c=20f
xw3 ck2 0 cparasitic c=20f
xw4 ck2e 0 cparasitic c=20f

.csparam tstop={20n + 7*tph}
* The analysis runs from the control section alone: with a .tran card too, batch mode runs it twice.

.control
save v(ck1) v(ck1e) v(ck2) v(ck2e) v(vdd)
tran 50p $&tstop
let half = v(vdd)[0]/2
let tend = time[length(time) - 1]
let t0 = 30e-9 + 4*(tend - 20e-9)/7
meas tran t12 trig v(ck1) val=$&half fall=1 td=$&t0 targ v(ck2) val=$&half rise=1 td=$&t0
meas tran t21 trig v(ck2) val=$&half fall=1 td=$&t0 targ v(ck1) val=$&half rise=1 td=$&t0
meas tran l1 trig v(ck1e) val=$&half fall=1 td=$&t0 targ v(ck1) val=$&half fall=1 td=$&t0
meas tran l2 trig v(ck2e) val=$&half fall=1 td=$&t0 targ v(ck2) val=$&half fall=1 td=$&t0
let tnov_ns = t12*1e9
print tnov_ns
let tnov_ns = t21*1e9
print tnov_ns
let lead_ns = l1*1e9
print lead_ns
let lead_ns = l2*1e9
print lead_ns
.endc
.end
