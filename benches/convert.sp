* convert: the 32-step staircase through the whole converter and its co-simulated sequencer
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 fast=1
.param tc={fast > 0.5 ? 125n : 500n}
.param lsb={(vrefp-vrefn)/256}
* A reset of 10 us (80 clocks fast, 20 slow) settles the bias and holds both op-amps at rest, as at
* power-up in use; it is released between clock edges, two edges resynchronise it and the third
* starts phase 1 of the first conversion, which is judged with the rest.
.param nrst={fast > 0.5 ? 80 : 20}
.param trst={(nrst+0.25)*tc}
.param tfirst={(nrst+2.5)*tc}
.param tstop={tfirst+259*tc}
* step limit tc/32: the fast range at ss_cold stopped at 20.33 us with tc/25 and, once REST fell on
* the phase-1 edge (DR23), at 42.45 us with tc/30 ("timestep too small", a NaN of the PSP model's
* Newton iterates, DR30 in doc/failures.md); tc/32 and tc/36 ran through there with the same codes
.param tstep={tc/32}
.include ../spice/adc.spice
.include ../spice/sequencer.spice
.include ../build/benches/staircase.spice

xadc vin vcm vrefp vrefn ph selin rest fastpin dpa dna dpb dnb vdd 0 adc
xseq clk rst_n dpa dna dpb dnb ph selin rest code7 code6 code5 code4 code3 code2 code1 code0 valid sample vdd 0 sequencer

* CLOCK AND RESET: rising clock edges at tc/2 + n tc
vclk clk0 0 pulse(0 {vdd} {0.5*tc-0.5n} 1n 1n {0.5*tc-1n} {tc})
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst0 rst_n 50

* SOURCES
vdd vdd 0 {vdd}
vfast fast0 0 {fast*vdd}
rfast fast0 fastpin 50
rin vstair_src vin 1k
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 50
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 50
vcm vcm0 0 {vcm}
rcm vcm0 vcm 50

* The codes need 1 mV, not the residue bench's 0.1 mV, so the default tolerance halves the run time.
* At ss_cold the operating point, with one half's comparators deciding, converges only with a 10 Gohm
* shunt on every node: 0.1 nA at 1 V, which moves a held 0.6 pF node by 16 uV in a 125 ns phase.
.option reltol=1e-3 rshunt=1e10
* breakpoints of the co-simulation's events closer than 1 ps are merged; closer ones stopped a run
* at ss_cold with a 2.5e-21 s step
.option minbreak=1e-12
.csparam tfirst={tfirst}
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam vdd_v={vdd}
.csparam vrefp_v={vrefp}
.csparam vrefn_v={vrefn}
.csparam vcm_v={vcm}
* timing.txt: the conversion of step 16 (phase 1 at tfirst + 128 tc) with a clock before it and its
* VALID after it, for the datasheet's timing plot (tools/plots.py)
.csparam tview={tfirst+126*tc}
.csparam tview_end={tfirst+140*tc}
.save v(vdd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ i(vdd) i(vrp) i(vrn) i(vcm)
+ v(clk) v(ph) v(selin) v(sample) v(dpa) v(dna) v(dpb) v(dnb) v(vin) v(xadc.voa) v(xadc.vob)

* The analysis and its measures run from the control section alone: batch mode would run a .tran
* card a second time, and evaluate .meas cards again after it.
.control
set wr_singlescale
set wr_vecnames
* ngspice lowers trtol to 1 for the whole circuit with XSPICE devices in the deck; set xtrtol=7
* halved the time points at tt with the same codes, but stopped both ranges at ss_cold
* (doc/failures.md), so the deck keeps trtol 1
tran $&tstep $&tstop
wrdata codes.txt vdd valid code7 code6 code5 code4 code3 code2 code1 code0

* POWER drawn from VDD (with the interface buffers), both references and VCM
meas tran i_vdd avg i(vdd) from=$&tfirst to=$&tstop
meas tran i_refp avg i(vrp) from=$&tfirst to=$&tstop
meas tran i_refn avg i(vrn) from=$&tfirst to=$&tstop
meas tran i_vcm avg i(vcm) from=$&tfirst to=$&tstop
let p_uw = -(vdd_v*i_vdd + vrefp_v*i_refp + vrefn_v*i_refn + vcm_v*i_vcm)*1e6
print p_uw

* TIMING: the run's own time points over the window, in a plot of their own
let voa = v(xadc.voa)
let vob = v(xadc.vob)
let cut-tstart = $&tview
let cut-tstop = $&tview_end
cutout vdd clk ph selin sample valid dpa dna dpb dnb vin voa vob
wrdata timing.txt vdd clk ph selin sample valid dpa dna dpb dnb vin voa vob
.endc
.end
