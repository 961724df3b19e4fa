StrongARM comparators of one half: decision time and input-referred offset
* Measured inside their half, so that the kickback meets vs's real impedance: after pse falls
* the plates float with sum and only the op-amp's input holds them.
* Cycles of 250 ns (sample, then amplify): 0..3 give inp - inn = +1, -1 mV to the upper, then
* the lower comparator (tdec_ns, from clk's 50% fall to q or qb at vdd/2); 4..12 and 13..21 are
* binary searches of 9 steps from 32 mV for each threshold (offset_up_mv and offset_lo_mv = inp - inn there).
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35
.param vx=0.7875 tcyc=250n
.param vthh0={vrefn + 5*(vrefp - vrefn)/8} vthl0={vrefn + 3*(vrefp - vrefn)/8}

vsup vdd 0 {vdd}
vgnd vss 0 0

* references through 50 ohm, ladder
vrp rp 0 {vrefp}
rrp rp vrefp 50
vrn rn 0 {vrefn}
rrn rn vrefn 50
vcm0 cm 0 {vcm}
rcm cm vcm 50
xlad vrefp vrefn vcm vthh vthl vx_tap vss ladder

* clocks through 50 ohm, 0.3 ns edges: ps 2..124.5, pse 2..124 (clk leads clr by 0.5 ns), pa 126..248.
* ps and pse start high: a StrongARM evaluating at time zero can leave the operating point unsolved.
vps psn 0 pulse({vdd} 0 124.5n 0.3n 0.3n 126.9n {tcyc})
rps psn ps 50
vpse psen 0 pulse({vdd} 0 124n 0.3n 0.3n 127.4n {tcyc})
rpse psen pse 50
vpa pan 0 pulse(0 {vdd} 126n 0.3n 0.3n 121.7n {tcyc})
rpa pan pa 50
vsel seln 0 {vdd}
rsel seln selin 50

* input level: four fixed tests, then the two searches
bn n 0 v = floor(time/{tcyc})
bstep step 0 v = 32m*pow(2, -(v(n) - (v(n) < 12.5 ? 4 : 13)))
bin in 0 v = v(n) < 0.5 ? {vthh0} + 1m : (v(n) < 1.5 ? {vthh0} - 1m : (v(n) < 2.5 ? {vthl0} - 1m :
+ (v(n) < 3.5 ? {vthl0} + 1m : (v(n) < 12.5 ? {vthh0} + v(cu) : {vthl0} + v(cl)))))
rin in vin_ext 1k
vlp lp 0 {vx}
rlp lp vin_loop 50

* search integrators: each 10 ns window in the amplify phase moves the level by one step
vwin win 0 pulse(0 1 180n 0.5n 0.5n 10n {tcyc})
bu 0 cu i = v(win)*(v(n) > 3.5 && v(n) < 12.5 ? 1 : 0)*(v(qup) > {vdd/2} ? -1 : 1)*v(step)*0.1
cu cu 0 1n
ru cu 0 1g
bl 0 cl i = v(win)*(v(n) > 12.5 ? 1 : 0)*(v(qlo) > {vdd/2} ? 1 : -1)*v(step)*0.1
cl cl 0 1n
rl cl 0 1g

* the half with its op-amp output on vf as at the top, biased in the fast range from biasgen, and
* a DC path for sum (open at the top) so that the operating point exists
vfast fast0 0 {vdd}
rfast fast0 fastpin 50
xbg fastpin ib ibb vdd vss biasgen
* ibb's load: the diode of half B's bias branch (halfbias), so the mirror works as in the macro
xmbb ibx ibb vss vss sg13_lv_nmos w=16u l=12u ng=4
xmbt ibb ibb ibx vss sg13_lv_nmos w=96u l=2u ng=4
rdc vf sum 1g
xhalf vin_ext vin_loop selin vf vf sum vx_tap vthh vthl vrefp vrefn ps pse pa qup qlo ib vdd vss half
xbup dpo qup vdd vss sg13g2_buf_2
xblo dno qlo vdd vss sg13g2_buf_2
cwup qup vss 10f
cwlo qlo vss 10f

* The analysis runs from the control section alone: with a .tran card too, batch mode runs it twice.
.control
save v(pse) v(qup) v(xhalf.dpq) v(qlo) v(xhalf.dnq) v(vthh) v(vthl) v(cu) v(cl) v(vdd) v(rp) v(rn)
tran 1n 5500n
let vthh0 = v(rn)[0] + 5*(v(rp)[0] - v(rn)[0])/8
let vthl0 = v(rn)[0] + 3*(v(rp)[0] - v(rn)[0])/8
let half = v(vdd)[0]/2
let clk = v(pse)
foreach k 0 1 2 3
  let t1 = $k*250e-9 + 100e-9
  let t2 = $k*250e-9 + 140e-9
  let ic = mean(time lt t1)*length(time) + mean((time ge t1)*(time lt t2)*(clk gt half))*length(time)
  let tclk = time[ic-1] + (half - clk[ic-1])*(time[ic] - time[ic-1])/(clk[ic] - clk[ic-1])
  if $k lt 2
    let qa = v(qup)
    let qb = v(xhalf.dpq)
  else
    let qa = v(qlo)
    let qb = v(xhalf.dnq)
  end
  let first = 1
  foreach out qa qb
    let w = $out
    let late = (time gt tclk)*(time lt t2)
    let n0 = mean(time le tclk)*length(time)
    let nlow = mean(late*(w lt half))*length(time)
    if nlow lt mean(late)*length(time)
      let ix = n0 + nlow
      let tx = time[ix-1] + (half - w[ix-1])*(time[ix] - time[ix-1])/(w[ix] - w[ix-1])
      if first
        let tdec = tx
        let first = 0
      end
      if tx lt tdec
        let tdec = tx
      end
    end
  end
  let tdec_ns = (tdec - tclk)*1e9
  print tdec_ns
end
let iu = mean(time lt 3249e-9)*length(time)
let il = mean(time lt 5499e-9)*length(time)
let offset_up_mv = (vthh0 + v(cu)[iu] - v(vthh)[iu])*1e3
print offset_up_mv
let offset_lo_mv = (v(vthl)[il] - vthl0 - v(cl)[il])*1e3
print offset_lo_mv
.endc
.end
