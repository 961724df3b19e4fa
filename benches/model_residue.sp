* model_residue: the real-number model's parameters of one half, measured in the converter's loop
* A template: tools/modelparams.py writes the run's copy with absolute paths in place of header.spice
* (the corner's models, options and {vdd} {vcm} {vrefp} {vrefn} {fast}), cells.spice (half, clkgen,
* biasgen, ladder) and sg13g2_stdcell.spice, and meas_b=1 to measure half B instead of half A.
.include header.spice
.include cells.spice
.include sg13g2_stdcell.spice
.param meas_b=0
.param tc={fast > 0.5 ? 125n : 500n}
.param vr={(vrefp-vrefn)/2}
* the measured half samples from tfirst + 2n tc and amplifies from tfirst + (2n+1) tc; cycle 0 only
* warms the bootstrap capacitors up, cycle 12 amplifies for three phases (settling)
.param tfirst={3*tc}
.param tlong={tfirst+25.5*tc}
.param tstop={tfirst+28*tc}
* nominal ladder taps, where each threshold search starts; extreme levels at VCM -+ 0.92 VR
.param vthh0={vcm+vr/4} vthl0={vcm-vr/4}
.param vhi={vcm+0.92*vr} vlo={vcm-0.92*vr}

* THE TOP, instanced as spice/adc.spice does, with an input select of each half's own: the measured
* half takes the level through its own vin_ext (select high) and the other samples its residue
* through vin_loop (select low), the measured half's load in the converter
xclk ph ck1 ck1e ck2 ck2e rest vdd 0 clkgen
xbias fastpin iba ibb vdd 0 biasgen
xlad vrefp vrefn vcm vthh vthl vx 0 ladder
xa vin vob sela voa voa suma vx vthh vthl vrefp vrefn ck1 ck1e ck2 dpa dna iba vdd 0 half
xb vin voa selb vob vob sumb vx vthh vthl vrefp vrefn ck2 ck2e ck1 dpb dnb ibb vdd 0 half
xwa voa 0 cparasitic C=25f
xwb vob 0 cparasitic C=25f

* decisions go to the sequencer's input buffers, as in the converter
xbdpa dpa_q dpa vdd 0 sg13g2_buf_2
xbdna dna_q dna vdd 0 sg13g2_buf_2
xbdpb dpb_q dpb vdd 0 sg13g2_buf_2
xbdnb dnb_q dnb vdd 0 sg13g2_buf_2

* PHASES through kit buffers, as from the sequencer: A samples while PH is high, B while it is low.
* PH is held from tlong, mid-way through the last amplify phase, where it already sits at the level
* of the measured half's amplify phase, so the hold is no step.
vph ph0 0 pulse(0 {vdd} {tfirst-meas_b*tc} 1n 1n {tc-1n} {2*tc})
bph ph1 0 v = time < ({tlong}) ? v(ph0) : ({meas_b*vdd})
rph ph1 phin 50
xbph ph phin vdd 0 sg13g2_buf_2
vsela sela0 0 {(1-meas_b)*vdd}
rsela sela0 sela_in 50
xbsela sela sela_in vdd 0 sg13g2_buf_2
vselb selb0 0 {meas_b*vdd}
rselb selb0 selb_in 50
xbselb selb selb_in vdd 0 sg13g2_buf_2
* both op-amps rest in unity gain until 1.5 phases before the first measured sample, as after a reset
vrest rest0 0 pwl(0 {vdd} {tfirst-1.5*tc} {vdd} {tfirst-1.5*tc+1n} 0)
rrest rest0 rest_in 50
xbrest rest rest_in vdd 0 sg13g2_buf_2

* LEVELS: the cycle count n steps in the middle of each amplify phase, where VIN may move. Cycles
* 1..5 search the upper threshold, 6..10 the lower, each from its nominal tap in steps of 16, 8, 4
* and 2 mV (a 2 mV bracket, +-30 mV of range); 11 and 12 sit near the ends of the range. Every cycle
* is also a point of the residue fit.
bn n 0 v = floor((time - ({tfirst}) + ({0.5*tc}))/({2*tc}))
bstep step 0 v = 16m*pow(2, -(v(n) - (v(n) < 5.5 ? 1 : 6)))
* the measured half's latched decisions, read in a 10 ns window 20 ns into its amplify phase: above
* a threshold the level steps down, below it up (1 nF integrators, 0.1 A/V of step)
vwin win 0 pulse(0 1 {tfirst+tc+20n} 0.5n 0.5n 9.5n {2*tc})
bu 0 cu i = v(win)*(v(n) > 0.5 && v(n) < 5.5 ? 1 : 0)*((1-{meas_b})*v(dpa) + {meas_b}*v(dpb) > ({vdd/2}) ? -1 : 1)*v(step)*0.1
cu cu 0 1n
ru cu 0 1g
bl 0 cl i = v(win)*(v(n) > 5.5 && v(n) < 10.5 ? 1 : 0)*((1-{meas_b})*v(dna) + {meas_b}*v(dnb) > ({vdd/2}) ? 1 : -1)*v(step)*0.1
cl cl 0 1n
rl cl 0 1g
blvl lvl 0 v = v(n) < 0.5 ? {vcm} : (v(n) < 5.5 ? {vthh0} + v(cu) : (v(n) < 10.5 ? {vthl0} + v(cl) :
+ (v(n) < 11.5 ? {vhi} : {vlo})))
rin lvl vin 1k

* SOURCES
vdd vdd 0 {vdd}
vfast fast0 0 {fast*vdd}
rfast fast0 fastpin 50
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 50
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 50
vcm vcm0 0 {vcm}
rcm vcm0 vcm 50

* as in the residue bench: the operating point at the slow corners converges only with a 10 Gohm shunt
* on every node (0.1 nA moves a held 0.6 pF node by 21 uV in a 125 ns phase)
.option rshunt=1e10
.csparam tstop={tstop}
.csparam tstep={tc/25}
.save v(vdd) v(ph) v(ck1e) v(ck2e) v(lvl) v(voa) v(vob) v(dpa) v(dna) v(dpb) v(dnb) v(vcm) v(vrefp)
+ v(vrefn) v(vthh) v(vthl) v(vx)

* the analysis runs from the control section alone: with a .tran card too, batch mode runs it twice
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
wrdata model_residue.txt vdd ph ck1e ck2e lvl voa vob dpa dna dpb dnb vcm vrefp vrefn vthh vthl vx
.endc
.end
