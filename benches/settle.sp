* settle: half A amplifies two near full-scale residues into half B; their span at the end of a 125 ns phase is compared with the span 375 ns later
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35
.param tc=125n
* one cycle: A samples for one phase, then amplifies for four
.param period={5*tc}
.param tnov=2n lead=1.25n edge=0.2n

xa vin vob selin voa voa suma vx vthh vthl vrefp vrefn ps pse pa dpa dna iba vdd 0 half
xb 0 voa 0 vob vob sumb vx vthh vthl vrefp vrefn pa pae ps dpb dnb ibb vdd 0 half

* CLOCKS through 50 ohm: A's sampling pair (ps, pse) and amplify line (pa); B samples on pa and its
* early copy pae, so it is the load that A drives in the converter
vps ps0 0 pulse(0 {vdd} {tnov} {edge} {edge} {tc-tnov} {period})
rps ps0 ps 50
vpse pse0 0 pulse(0 {vdd} {tnov} {edge} {edge} {tc-tnov-lead} {period})
rpse pse0 pse 50
vpa pa0 0 pulse(0 {vdd} {tc+tnov} {edge} {edge} {4*tc-2*tnov} {period})
rpa pa0 pa 50
vpae pae0 0 pulse(0 {vdd} {tc+tnov} {edge} {edge} {4*tc-2*tnov-lead} {period})
rpae pae0 pae 50
vsel sel0 0 {vdd}
rsel sel0 selin 50

* INPUT: 0.36 V and 0.84 V in turn, moving in the middle of the amplify phase
vin vin0 0 pulse(0.36 0.84 {3*tc} 2n 2n {period-2n} {2*period})
rin vin0 vin 1k

* BIAS AND LEVELS: the reference branch's current of the fast range at tt into each half, the
* ladder's taps and the references through 50 ohm
iba vdd iba 9.66u
ibb vdd ibb 9.66u
vvx vx0 0 {vcm+0.75*(vrefp-vrefn)/2}
rvx vx0 vx 50
vth vth0 0 {vcm+(vrefp-vrefn)/8}
rth vth0 vthh 50
vtl vtl0 0 {vcm-(vrefp-vrefn)/8}
rtl vtl0 vthl 50
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 50
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 50
vdd vdd 0 {vdd}

* the operating point, with bootstrap capacitors and latches held only by charge, converges only with
* a 10 Gohm shunt on every node, as in the converter's benches
.option rshunt=1e10
.csparam tstop={4*period}
.csparam period={period}
.csparam tc_v={tc}
.csparam lead_v={lead}
.save v(voa) v(vin)

* The analysis runs from the control section alone: with a .tran card too, batch mode runs it twice.
* Cycles 0 and 1 charge the bootstrap capacitors; cycles 2 and 3 take 0.36 and 0.84 V.
.control
tran 1n $&tstop
let tend = 2*period + 2*tc_v - lead_v
let tlong = 2*period + 5*tc_v - 2*lead_v
meas tran lo_end find v(voa) at=$&tend
meas tran lo_long find v(voa) at=$&tlong
let tend = 3*period + 2*tc_v - lead_v
let tlong = 3*period + 5*tc_v - 2*lead_v
meas tran hi_end find v(voa) at=$&tend
meas tran hi_long find v(voa) at=$&tlong
* both outputs also drift while the summing node holds its charge; the drift is an offset, and the
* change of the span between the two residues is what settling leaves, in % of the 0.5 V full scale
let drift_mv = (lo_long - lo_end)*1000
let settle_err_pct_fs = abs((hi_long - lo_long) - (hi_end - lo_end))/2/0.5*100
print drift_mv settle_err_pct_fs
.endc
.end
