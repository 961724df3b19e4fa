* bias tree: biasgen feeding both halves held in their sampling state, slow then fast range
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35

* SUPPLY, REFERENCES AND LADDER
vdd vdd 0 {vdd}
vss vss 0 0
vrp vrefp_s 0 {vrefp}
rrp vrefp_s vrefp 50
vrn vrefn_s 0 {vrefn}
rrn vrefn_s vrefn 50
vcm vcm_s 0 {vcm}
rcm vcm_s vcm 50
xlad vrefp vrefn vcm vthh vthl vx vss ladder

* RANGE PIN: slow until 4 us, then fast. The sink gate line settles with a 1.5 us time constant,
* so the fast range is read 14 us after the change.
vfast fast_s 0 pwl(0 0 4u 0 4.001u {vdd})
rfast fast_s fast 50

* BIAS GENERATOR; the 0 V sources read the branch currents
xbg fast iba ibb vdd vss biasgen
vma iba iba_m 0
vmb ibb ibb_m 0

* HALF A AND HALF B IN THE SAMPLING STATE: ps and pse high, pa low, so each op-amp sits in unity
* gain at VX with its sampling capacitors on its output; B's mux takes A's output, as in the top.
* Each half has its own 0 V supply source, which reads its op-amp's currents (its comparators and
* switches draw none with the clocks held).
vin vin_s 0 {vcm}
rin vin_s vin 1k
xa vin vob vdd voa voa suma vx vthh vthl vrefp vrefn vdd vdd vss dpa dna iba_m vdda vss half
xb vss voa vss vob vob sumb vx vthh vthl vrefp vrefn vdd vdd vss dpb dnb ibb_m vddb vss half
vsa vdd vdda 0
vsb vdd vddb 0

* FORCED OUTPUTS for the second run: each output held 0.2 V above VX (0.7875 V), which its unity-gain feedback
* puts on the inverting input, so the pair steers the whole tail to the mirror side and the output
* PMOS is off; the source on the output then carries the sink alone, and the supply the tail and
* the nulling replica. Open (1 Tohm) in the first run.
vfa foa 0 {vrefn + 7*(vrefp - vrefn)/8 + 0.2}
rfa foa voa 1e12
vfb fob 0 {vrefn + 7*(vrefp - vrefn)/8 + 0.2}
rfb fob vob 1e12

* BOOTSTRAP CHARGE AT DC
* A bootstrap capacitor holds its precharge (vdd) only by charge, which an operating point does not
* keep; with the clocks held still its top plate has no DC level. A 1 Gohm keeper across each
* capacitor holds vdd there, as the clocked circuit does.
vkxaext kxaext xa.xmdac.ext_b {vdd}
rkxaext kxaext xa.xmdac.ext_t 1g
vkxaloop kxaloop xa.xmdac.loop_b {vdd}
rkxaloop kxaloop xa.xmdac.loop_t 1g
vkxasmp kxasmp xa.xmdac.smp_b {vdd}
rkxasmp kxasmp xa.xmdac.smp_t 1g
vkxafb kxafb xa.xmdac.fb_b {vdd}
rkxafb kxafb xa.xmdac.fb_t 1g
vkxbext kxbext xb.xmdac.ext_b {vdd}
rkxbext kxbext xb.xmdac.ext_t 1g
vkxbloop kxbloop xb.xmdac.loop_b {vdd}
rkxbloop kxbloop xb.xmdac.loop_t 1g
vkxbsmp kxbsmp xb.xmdac.smp_b {vdd}
rkxbsmp kxbsmp xb.xmdac.smp_t 1g
vkxbfb kxbfb xb.xmdac.fb_b {vdd}
rkxbfb kxbfb xb.xmdac.fb_t 1g

* Designed ratios to the reference current (the MN1 branch of biasgen): iba and ibb 1 and 4; each
* op-amp's tail 12 units, sink 20 units and nulling replica 2 units against its 4-unit branch, so
* in the slow range 3, 5 and 0.5 (the half's supply 8.5, tail and replica 3.5), four times that fast.
* The half is read through sources only (its extracted netlist has no device names of the schematic).
* The analysis runs from the control section alone: with a .tran card too, batch mode runs it twice.
.control
save v(voa) v(vob) i(vma) i(vmb) i(vsa) i(vsb) i(vfa) i(vfb) @n.xbg.xmn1.nsg13_lv_nmos[ids]
tran 5n 18u
meas tran iref_s find @n.xbg.xmn1.nsg13_lv_nmos[ids] at=3.9u
meas tran iref_f find @n.xbg.xmn1.nsg13_lv_nmos[ids] at=17.9u
meas tran iba_s find i(vma) at=3.9u
meas tran iba_f find i(vma) at=17.9u
meas tran ibb_s find i(vmb) at=3.9u
meas tran ibb_f find i(vmb) at=17.9u
meas tran sua_s find i(vsa) at=3.9u
meas tran sua_f find i(vsa) at=17.9u
meas tran sub_s find i(vsb) at=3.9u
meas tran sub_f find i(vsb) at=17.9u
meas tran vo_a_v find v(voa) at=3.9u
meas tran vo_b_v find v(vob) at=3.9u
meas tran vo_a_v find v(voa) at=17.9u
meas tran vo_b_v find v(vob) at=17.9u
set first = $curplot

* second run, outputs forced; the sources deliver the sink current into the output (negative i)
alter rfa = 1
alter rfb = 1
tran 5n 18u
meas tran ska_s find i(vfa) at=3.9u
meas tran ska_f find i(vfa) at=17.9u
meas tran skb_s find i(vfb) at=3.9u
meas tran skb_f find i(vfb) at=17.9u
meas tran tla_s find i(vsa) at=3.9u
meas tran tla_f find i(vsa) at=17.9u
meas tran tlb_s find i(vsb) at=3.9u
meas tran tlb_f find i(vsb) at=17.9u
meas tran jref_s find @n.xbg.xmn1.nsg13_lv_nmos[ids] at=3.9u
meas tran jref_f find @n.xbg.xmn1.nsg13_lv_nmos[ids] at=17.9u
let ska_s = -ska_s
let ska_f = -ska_f
let skb_s = -skb_s
let skb_f = -skb_f
let iref_s = {$first}.iref_s
let iref_f = {$first}.iref_f
let iba_s = {$first}.iba_s
let iba_f = {$first}.iba_f
let ibb_s = {$first}.ibb_s
let ibb_f = {$first}.ibb_f
let sua_s = {$first}.sua_s
let sua_f = {$first}.sua_f
let sub_s = {$first}.sub_s
let sub_f = {$first}.sub_f
print ska_s ska_f skb_s skb_f tla_s tla_f tlb_s tlb_f sua_s sua_f sub_s sub_f

* errors from the designed ratios: reference branches, each half's supply in use, sink, tail and
* replica; slow range then fast range. The forced run's currents are taken against its own reference.
let err_pct = abs(iba_s / (1 * iref_s) - 1) * 100
print err_pct
let err_pct = abs(ibb_s / (1 * iref_s) - 1) * 100
print err_pct
let err_pct = abs(sua_s / (8.5 * iref_s) - 1) * 100
print err_pct
let err_pct = abs(sub_s / (8.5 * iref_s) - 1) * 100
print err_pct
let err_pct = abs(ska_s / (5 * jref_s) - 1) * 100
print err_pct
let err_pct = abs(skb_s / (5 * jref_s) - 1) * 100
print err_pct
let err_pct = abs(tla_s / (3.5 * jref_s) - 1) * 100
print err_pct
let err_pct = abs(tlb_s / (3.5 * jref_s) - 1) * 100
print err_pct
let err_pct = abs(iba_f / (4 * iref_f) - 1) * 100
print err_pct
let err_pct = abs(ibb_f / (4 * iref_f) - 1) * 100
print err_pct
let err_pct = abs(sua_f / (34 * iref_f) - 1) * 100
print err_pct
let err_pct = abs(sub_f / (34 * iref_f) - 1) * 100
print err_pct
let err_pct = abs(ska_f / (20 * jref_f) - 1) * 100
print err_pct
let err_pct = abs(skb_f / (20 * jref_f) - 1) * 100
print err_pct
let err_pct = abs(tla_f / (14 * jref_f) - 1) * 100
print err_pct
let err_pct = abs(tlb_f / (14 * jref_f) - 1) * 100
print err_pct

* fast over slow, each current
let range_ratio = iba_f / iba_s
print range_ratio
let range_ratio = ibb_f / ibb_s
print range_ratio
let range_ratio = sua_f / sua_s
print range_ratio
let range_ratio = sub_f / sub_s
print range_ratio
let range_ratio = ska_f / ska_s
print range_ratio
let range_ratio = skb_f / skb_s
print range_ratio
let range_ratio = tla_f / tla_s
print range_ratio
let range_ratio = tlb_f / tlb_s
print range_ratio
.endc
.end
