* residue: half A samples a level and amplifies it once into half B; VIN moves to the next level when SAMPLE would rise
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 fast=1
.param tc={fast > 0.5 ? 125n : 500n}
.param tfirst={2*tc}
.include ../spice/adc.spice
.include ../build/benches/residue.spice

xadc vin vcm vrefp vrefn ph selin rest fastpin dpa dna dpb dnb vdd 0 adc

* PHASES: each PH period is one A sample and one A amplification, with SELIN held high
vph ph0 0 pulse(0 {vdd} {tfirst} 1n 1n {tc-1n} {2*tc})
rph ph0 phin 50
xbph ph phin vdd 0 sg13g2_buf_2
vsel sel0 0 {vdd}
rsel sel0 selin_in 50
xbsel selin selin_in vdd 0 sg13g2_buf_2
* both op-amps rest in unity gain until a clock before the first phase 1, as after a reset; a 2 ns
* edge, which the kit buffer sharpens: with 1 ns mismatch sample 3 stopped 0.3 ns into it at tt
* ("timestep too small" at xclk.phb, doc/failures.md)
vrest rest0 0 pwl(0 {vdd} {tfirst-tc} {vdd} {tfirst-tc+2n} 0)
rrest rest0 rest_in 50
xbrest rest rest_in vdd 0 sg13g2_buf_2

* DECISIONS GO TO THE SEQUENCER'S INPUT BUFFERS
xbdpa dpa_q dpa vdd 0 sg13g2_buf_2
xbdna dna_q dna vdd 0 sg13g2_buf_2
xbdpb dpb_q dpb vdd 0 sg13g2_buf_2
xbdnb dnb_q dnb vdd 0 sg13g2_buf_2

* SOURCES
vdd vdd 0 {vdd}
vfast fast0 0 {fast*vdd}
rfast fast0 fastpin 50
rin vlevels_src vin 1k
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 50
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 50
vcm vcm0 0 {vcm}
rcm vcm0 vcm 50

* as in the convert bench, the operating point at the slow corners converges only with a 10 Gohm
* shunt on every node: 0.1 nA moves a held 0.6 pF node by 21 uV in a 125 ns phase
.option rshunt=1e10
.csparam tstop={tfirst+20*tc+tc}
.csparam tstep={tc/25}
.save v(vdd) v(ph) v(selin) v(vin) v(xadc.voa) v(dpa) v(dna) v(vcm) v(vrefp) v(vrefn)
* bootstrapped gates (flat names of the extracted half) and their switches' inputs (tools/boost.py):
* A's mux, sampling and Cf switches, B's sampling and Cf switches and B's loop mux (B's SELIN is low)
.save v(xadc.ck1) v(xadc.ck2) v(xadc.vob) v(xadc.xa.vs) v(xadc.xb.vs)
.save v(xadc.xa.xmdac_ext_g) v(xadc.xa.xmdac_smp_g) v(xadc.xa.xmdac_fb_g)
.save v(xadc.xb.xmdac_loop_g) v(xadc.xb.xmdac_smp_g) v(xadc.xb.xmdac_fb_g)

* the analysis runs from the control section alone: with a .tran card too, batch mode runs it twice
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
let voa = v(xadc.voa)
wrdata residue.txt vdd ph selin vin voa dpa dna vcm vrefp vrefn
let ck1 = v(xadc.ck1)
let ck2 = v(xadc.ck2)
let vob = v(xadc.vob)
let vsa = v(xadc.xa.vs)
let vsb = v(xadc.xb.vs)
let ga_ext = v(xadc.xa.xmdac_ext_g)
let ga_smp = v(xadc.xa.xmdac_smp_g)
let ga_fb = v(xadc.xa.xmdac_fb_g)
let gb_loop = v(xadc.xb.xmdac_loop_g)
let gb_smp = v(xadc.xb.xmdac_smp_g)
let gb_fb = v(xadc.xb.xmdac_fb_g)
wrdata boost.txt vdd ck1 ck2 vin voa vob vsa vsb ga_ext ga_smp ga_fb gb_loop gb_smp gb_fb
.endc
.end
