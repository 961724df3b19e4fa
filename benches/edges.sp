* edges: the two major transitions (codes 96 and 160) through the whole converter and its co-simulated sequencer
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 fast=1
.param tc={fast > 0.5 ? 125n : 500n}
.param lsb={(vrefp-vrefn)/256}
* The reset of the convert bench: 10 us (80 clocks fast, 20 slow) settles the bias with both op-amps
* at rest; two edges resynchronise its release and the third starts phase 1 of the first conversion.
.param nrst={fast > 0.5 ? 80 : 20}
.param trst={(nrst+0.25)*tc}
.param tfirst={(nrst+2.5)*tc}
* step limit tc/30, as the convert deck, whose fast range at ss_cold stopped at 20.33 us with tc/25 (doc/failures.md)
.param tstep={tc/30}
* the stimulus sets nconv, the number of conversions (tools/stimulus.py, edge_levels): one a level,
* 0.5 LSB apart from 94.5 to 97.5 LSB and from 158.5 to 161.5 LSB above vrefn; the last VALID comes
* one clock after the last phase 8. One run at tt takes about 9 min of one thread (the staircase 22).
.include ../build/benches/edges.spice
.param tstop={tfirst+(8*nconv+3)*tc}
.include ../spice/adc.spice
.include ../spice/sequencer.spice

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
rin vedges_src vin 1k
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 50
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 50
vcm vcm0 0 {vcm}
rcm vcm0 vcm 50

* Tolerances of the convert bench: codes need 1 mV, and at ss_cold the operating point with one
* half's comparators deciding converges only with a 10 Gohm shunt on every node (16 uV on a held
* 0.6 pF node in a 125 ns phase); breakpoints of the co-simulation closer than 1 ps are merged.
.option reltol=1e-3 rshunt=1e10
.option minbreak=1e-12
.csparam tstep={tstep}
.csparam tstop={tstop}
.save v(vdd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* The analysis runs from the control section alone: batch mode would run a .tran card a second time.
* tools/edges.py reads the codes and prints the transitions and the two codes' widths.
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
wrdata codes.txt vdd valid code7 code6 code5 code4 code3 code2 code1 code0
.endc
.end
