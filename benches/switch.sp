MDAC signal switches: on-resistance and settling over 0.35 to 0.85 V
* Three 125 ns phases a level: (1) pa: Cf and the Cs units held at 1.2 V - level; (2) ps, pse:
* vin_loop = level, vs and the plates settle (tsettle_ns, to 0.25 mV), then 10 uA drawn from vs
* gives the mux's resistance (ron_kohm); (3) ps and pa together, a test state only: vrefn = vf =
* level and 20 uA into vs return through the sample and feedback switches (ron_smp_kohm,
* ron_fb_kohm). All from the transient: a bootstrapped gate has no DC operating point.
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35
.param vx=0.7875 period=375n
.include ../build/spice/mdac.spice
.include ../build/spice/comparator.spice

vsup vdd 0 {vdd}
vgnd vss 0 0

* levels and the held levels of phases 1 and 3
blev lev 0 v = {vrefn} + 0.05*floor(time/{period})
bphase ph 0 v = floor((time - {period}*floor(time/{period}))/125n)
blp lp 0 v = v(lev)
rlp lp vin_loop 50
bvf vfs 0 v = v(ph) < 0.5 ? 1.2 - v(lev) : (v(ph) < 1.5 ? {vx} : v(lev))
vam vfs vfa 0
rvf vfa vf 50
bref refs 0 v = v(ph) < 0.5 ? 1.2 - v(lev) : (v(ph) < 1.5 ? {vrefn} : v(lev))
rrn refs vrefn_dac 50
vrp rp 0 {vrefp}
rrp rp vrefp 50
vin in 0 {vcm}
rin in vin_ext 1k
rdc vf sum 1g

* clocks from sources through 50 ohm, 0.5 ns edges
vpa1 pa1 0 pulse(0 {vdd} 1n 0.5n 0.5n 120n {period})
vpa2 pa pa1 pulse(0 {vdd} 251n 0.5n 0.5n 119n {period})
rpa pa pa_pin 50
vps psn ps0 pulse(0 {vdd} 126n 0.5n 0.5n 245n {period})
rps psn ps 50
vpse psen pse0 pulse(0 {vdd} 126n 0.5n 0.5n 119n {period})
rpse psen pse 50
* ps and pse are high for the first 0.5 ns: the operating point then has vs driven through the
* mux and the comparators in reset, and exists at every corner
vpse0 pse0 0 pwl(0 {vdd} 0.5n {vdd} 1n 0)
vps0 ps0 0 pwl(0 {vdd} 0.5n {vdd} 1n 0)
vsel seln 0 0
rsel seln selin 50
vdp dpn 0 0
rdp dpn dp 50
vdn dnn 0 {vdd}
rdn dnn dn 50

* test currents
idraw vs 0 pulse(0 10u 226n 0.2n 0.2n 18n {period})
iinj 0 vs pulse(0 20u 350n 0.2n 0.2n 18n {period})

xdut vin_ext vin_loop selin vs sum vf vrefp vrefn_dac ps pse pa_pin dp dn vdd vss mdac

* A transmission gate of the mux switch's gate area (0.52 um2: NMOS and PMOS of 2 um, both on), on
* the same level and test current, for comparison with the bootstrapped NMOS
vtgn tgn 0 {vdd}
xtgn tgb tgn lp vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xtgp tgb vss lp vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
itg tgb 0 pulse(0 10u 226n 0.2n 0.2n 18n {period})

* vs also feeds both comparators, and their thresholds come from the ladder
vcm0 cm 0 {vcm}
rcm cm vcm 50
vrp2 rp2 0 {vrefp}
rrp2 rp2 lvrefp 50
vrn2 rn2 0 {vrefn}
rrn2 rn2 lvrefn 50
xlad lvrefp lvrefn vcm vthh vthl vx_tap vss ladder
xup vs vthh pse ps qup qbup vdd vss comparator
xlo vthl vs pse ps qlo qblo vdd vss comparator

* The analysis runs from the control section alone: with a .tran card too, batch mode runs it twice.
.control
save v(vs) v(xdut.csa) v(xdut.csb) v(xdut.cfb) v(vin_loop) v(vf) i(vam) v(lp) v(tgb)
tran 0.5n 4125n
let tsettle_ns = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  let t0 = $k*375e-9
  let trise = t0 + 126.25e-9
  let tend = t0 + 224e-9
  let tlast = trise
  let iend = mean(time lt tend)*length(time)
  foreach node vs xdut.csa xdut.csb xdut.cfb
    let vfin = v($node)[iend]
    let late = (abs(v($node) - vfin) gt 0.25m)*(time gt trise)*(time lt tend)
    let tcross = vecmax(late*time)
    if tcross gt tlast
      let tlast = tcross
    end
  end
  if (tlast - trise)*1e9 gt tsettle_ns
    let tsettle_ns = (tlast - trise)*1e9
  end
  let ta = t0 + 224e-9
  let tb = t0 + 243e-9
  let drop = v(vin_loop) - v(vs)
  let ia = mean(time lt ta)*length(time)
  let ib = mean(time lt tb)*length(time)
  let ron_kohm = (drop[ib] - drop[ia])/10e-6/1e3
  let dtg = v(lp) - v(tgb)
  let ron_tg_kohm = (dtg[ib] - dtg[ia])/10e-6/1e3
  print ron_kohm ron_tg_kohm
  let ta = t0 + 348e-9
  let tb = t0 + 367e-9
  let dsmp = v(vs) - v(xdut.cfb)
  let dfb = v(xdut.cfb) - v(vf)
  let ia = mean(time lt ta)*length(time)
  let ib = mean(time lt tb)*length(time)
  let ivf = i(vam)
  let ron_smp_kohm = (dsmp[ib] - dsmp[ia])/(ivf[ia] - ivf[ib])/1e3
  let ron_fb_kohm = (dfb[ib] - dfb[ia])/(ivf[ia] - ivf[ib])/1e3
  print ron_smp_kohm ron_fb_kohm
end
print tsettle_ns
.endc
.end
