* loop: phase margin of half A's flip-around loop, loaded by half B, with a Tian probe between voa and vfa
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 fast=1
* rdc: the summing node's DC path; rkeep: the bootstrap keepers (tools/loop.py settles at 1 Mohm)
.param rdc=1e9 rkeep=10e6
.include ../spice/adc.spice

* HALVES, BIAS AND LADDER AS IN THE TOP
xbias fastpin iba ibb vdd 0 biasgen
xlad vrefp vrefn vcm vthh vthl vx 0 ladder
xa vin vob selin voa vfa suma vx vthh vthl vrefp vrefn ck1 ck1e ck2 dpa dna iba vdd 0 half
xb 0 vfa 0 vob vob sumb vx vthh vthl vrefp vrefn ck2 ck2e ck1 dpb dnb ibb vdd 0 half
xwa vfa 0 cparasitic C=25f
xwb vob 0 cparasitic C=25f

* TIAN PROBE
vt voa vfa dc 0 ac 1
it 0 vfa dc 0 ac 0

* BOOTSTRAP CHARGE AT DC
* A bootstrap capacitor holds its precharge (vdd) only by charge, which an operating point does not
* keep: its top plate would drift to what leakage sets, and a switch that passes 0.85 V would read
* open. A keeper (vdd in series with rkeep) across each capacitor holds vdd at DC. 1 Gohm let the
* leakage at ff_hot (about 0.8 nA) pull a boost down to 0.43 V; 10 Mohm drops it by about 8 mV.
* Open at the loop's frequencies: with Cb (10u x 10u cmim, about 150 fF) the corner is
* 1/(2 pi 10M 150f) = 0.11 MHz, 60 times under the loop's lowest unity gain (6.8 MHz, ss_cold,
* slow range); there Cb is 160 kohm, so the keeper shunts it by 1.6 %.
vkxaext kxaext xa.xmdac.ext_b dc {vdd} pwl(0 0 1u {vdd})
rkxaext kxaext xa.xmdac.ext_t {rkeep}
vkxaloop kxaloop xa.xmdac.loop_b dc {vdd} pwl(0 0 1u {vdd})
rkxaloop kxaloop xa.xmdac.loop_t {rkeep}
vkxasmp kxasmp xa.xmdac.smp_b dc {vdd} pwl(0 0 1u {vdd})
rkxasmp kxasmp xa.xmdac.smp_t {rkeep}
vkxafb kxafb xa.xmdac.fb_b dc {vdd} pwl(0 0 1u {vdd})
rkxafb kxafb xa.xmdac.fb_t {rkeep}
vkxbext kxbext xb.xmdac.ext_b dc {vdd} pwl(0 0 1u {vdd})
rkxbext kxbext xb.xmdac.ext_t {rkeep}
vkxbloop kxbloop xb.xmdac.loop_b dc {vdd} pwl(0 0 1u {vdd})
rkxbloop kxbloop xb.xmdac.loop_t {rkeep}
vkxbsmp kxbsmp xb.xmdac.smp_b dc {vdd} pwl(0 0 1u {vdd})
rkxbsmp kxbsmp xb.xmdac.smp_t {rkeep}
vkxbfb kxbfb xb.xmdac.fb_b dc {vdd} pwl(0 0 1u {vdd})
rkxbfb kxbfb xb.xmdac.fb_t {rkeep}

* DC PATH OF THE AMPLIFY STATE
* rdc from vfa to the summing node, and a current that sets voa; the summing node has no other DC path
rdc vfa suma {rdc}
isum 0 suma dc 0
* B amplifies in the unity-gain state: rdcb is its summing node's DC path there (shorted by B's
* reset switch in the amplify state); without it B's operating point at ss_cold failed
rdcb vob sumb {rdc}

* STATIC CLOCKS: ck2 high, so A amplifies and B samples; swapped, A sits in unity gain. The
* lines come straight from 50 ohm sources, since a static clock needs no clkgen (whose
* cross-coupled gates give the operating point a second solution to look for).
* DC and AC analyses take the dc values. The settling transient of tools/loop.py (from uic) takes
* the pwl: the supply ramps in 1 us and A samples until 3 us, so every bootstrap capacitor charges
* while its switch is open and the switch closes on an edge, as in a conversion (closed from zero
* at once, B's sampling bootstrap came up off at tt, fast range).
* tamp: A turns to amplifying; taz: back to unity gain, past the end but in the unity-gain state's
* transient (tools/loop.py), which so settles sample, amplify, sample as a conversion does.
.param tamp=3u taz=1
vck1 ck1s 0 dc 0 pwl(0 0 1u {vdd} {tamp} {vdd} {tamp+0.2n} 0 {taz+2n} 0 {taz+2.2n} {vdd})
rck1 ck1s ck1 50
rck1e ck1s ck1e 50
vck2 ck2s 0 dc {vdd} pwl(0 0 {tamp+2n} 0 {tamp+2.2n} {vdd} {taz} {vdd} {taz+0.2n} 0)
rck2 ck2s ck2 50
rck2e ck2s ck2e 50
vsel sel0 0 dc {vdd} pwl(0 0 1u {vdd})
rsel sel0 selin 50

* SOURCES
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vfast fast0 0 {fast*vdd}
rfast fast0 fastpin 50
vin vin0 0 {vcm}
rin vin0 vin 1k
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 50
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 50
vcm vcm0 0 {vcm}
rcm vcm0 vcm 50

* STARTING POINT
* At ss_cold Newton's method finds no operating point from zero, nor do gmin and source stepping.
* tools/loop.py settles each state by a transient from uic (rdc and rkeep at 1 Mohm): the amplify
* state as the pwl goes, the unity-gain state with taz at half its length (sample, amplify, sample)
* and no current into the summing node. Each state's last node voltages go into its run's loop_nodeset.spice as .nodeset
* lines, and each part of the control section runs from its own (from the amplify state's, the
* unity-gain state at ss_cold, fast range, failed gmin and source stepping). The 1 pA/V shunt on
* every node gives the nodes that only leak a DC path.
.include loop_nodeset.spice
.option rshunt=1e12
.csparam vdd_v={vdd}
.csparam rdc_ohm={rdc}

* Sources change by alter, which keeps the circuit loaded; each analysis solves its own operating point.
* tools/loop.py runs the two parts (PART lines) apart, each from its own state's nodesets.
.control
set noaskquit
* loop_<level>.txt and loop_az.txt: frequency, loop gain (dB) and phase (deg), for tools/plots.py
set wr_singlescale
set wr_vecnames
* PART amplify
foreach target 0.35 0.6 0.85
  * the output moves by -rdc per ampere into the summing node; corrections take out switch leakage
  setplot const
  let current = (0.7875 - $target)/rdc_ohm
  foreach pass 1 2 3
    alter isum dc = $&current
    op
    * boost of the bootstrapped switches closed in this state: A's Cf to vf, B's loop mux and
    * B's sampling switch (gate over its input, about vdd when on)
    let boost_fb = v(xa.xmdac.fb_g) - v(xa.xmdac.fb_b)
    let boost_loop = v(xb.xmdac.loop_g) - v(xb.xmdac.loop_b)
    let boost_smp = v(xb.xmdac.smp_g) - v(xb.xmdac.smp_b)
    set oplot = $curplot
    setplot const
    let vo_now = {$oplot}.voa
    let boost_now = {$oplot}.boost_fb
    if {$oplot}.boost_loop < boost_now
      let boost_now = {$oplot}.boost_loop
    end
    if {$oplot}.boost_smp < boost_now
      let boost_now = {$oplot}.boost_smp
    end
    let current = current + (vo_now - $target)/rdc_ohm
  end
  let vo_v = vo_now
  let vo_err_mv = abs(vo_now - $target)*1000
  let boost_v = boost_now
  print vo_v vo_err_mv boost_v
  * a level that the DC path missed, or a closed switch left off, gives no margin: the loop would
  * be measured somewhere else, or be another circuit's
  let missed = 0
  if vo_err_mv > 20
    let missed = 1
  end
  if boost_v < vdd_v/2
    let missed = 1
  end
  if missed > 0.5
    let pm_deg = 0
    print pm_deg
  else
    * voltage injection, then current injection, at the same operating point
    alter @vt[acmag] = 1
    alter @it[acmag] = 0
    ac dec 20 10 10g
    let va1 = v(voa)
    let vb1 = v(vfa)
    set vplot = $curplot
    alter @vt[acmag] = 0
    alter @it[acmag] = 1
    ac dec 20 10 10g
    let ia = i(vt)
    let tv = -{$vplot}.va1/{$vplot}.vb1
    let ti = -ia/(ia + 1)
    let tloop = (tv*ti - 1)/(tv + ti + 2)
    let tdb = db(tloop)
    let tdeg = 180/pi*cph(tloop)
    wrdata loop_{$target}.txt tdb tdeg
    meas ac ugf_hz when tdb=0 fall=1
    meas ac phase_ugf find tdeg when tdb=0 fall=1
    meas ac gain_1k find tdb at=1e3
    let pm_deg = 180 + phase_ugf
    let ugf_mhz = ugf_hz/1e6
    let gain_db = gain_1k
    print pm_deg ugf_mhz gain_db
  end
end

* PART unity gain
* unity gain while sampling: ck1 high, no current into the summing node
alter isum dc = 0
alter vck1 dc = $&vdd_v
alter vck2 dc = 0
alter @vt[acmag] = 1
alter @it[acmag] = 0
ac dec 20 10 10g
let va1 = v(voa)
let vb1 = v(vfa)
set vplot = $curplot
alter @vt[acmag] = 0
alter @it[acmag] = 1
ac dec 20 10 10g
let ia = i(vt)
let tv = -{$vplot}.va1/{$vplot}.vb1
let ti = -ia/(ia + 1)
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(tloop)
let tdeg = 180/pi*cph(tloop)
wrdata loop_az.txt tdb tdeg
meas ac ugf_az_hz when tdb=0 fall=1
meas ac phase_az find tdeg when tdb=0 fall=1
let pm_az_deg = 180 + phase_az
print pm_az_deg
.endc
.end
