* stress: voltages across every MOS of half A, and the first right code, from the supply ramp on
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35 fast=1 tramp_us=1
.param tc={fast > 0.5 ? 125n : 500n}
.param lsb={(vrefp-vrefn)/256}
* reset is held through the ramp and released at its end, between clock edges; the third rising edge
* after it starts phase 1 of the first conversion
.param tramp={tramp_us*1u}
.param nrst={floor(tramp/tc)}
.param trst={(nrst+0.25)*tc}
.param tfirst={(nrst+2.5)*tc}
.include ../build/benches/power.spice
.param tstop={tfirst+8*nconv*tc+2*tc}
.include ../spice/adc.spice
.include ../spice/sequencer.spice

xadc vin vcm vrefp vrefn ph selin rest fastpin dpa dna dpb dnb vddr 0 adc
xseq clk rst_n dpa dna dpb dnb ph selin rest code7 code6 code5 code4 code3 code2 code1 code0 valid sample vddr 0 sequencer

* RAMPED SUPPLY: 0 V to vdd in tramp_us, as in the start-up bench; the range pin follows it
vdr vddr_s 0 pwl(0 0 {tramp} {vdd})
rdr vddr_s vddr 1
efast fast0 0 vddr 0 {fast}
rfast fast0 fastpin 50

* CLOCK AND RESET: rising clock edges at tc/2 + n tc; the clock reaches only the sequencer's input
* bridge, so it runs at full level through the ramp
vclk clk0 0 pulse(0 {vdd} {0.5*tc-0.5n} 1n 1n {0.5*tc-1n} {tc})
rclk clk0 clk 50
vrst rst0 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst0 rst_n 50

* INPUT: near full-scale steps at the edges where SAMPLE rises (mid phase 2), then 0.1 V and 1.0 V,
* beyond the range inside the rails, then two steps more (tools/stimulus.py, nconv conversions)
rin vpower_src vin 1k

* the end of the ramp, for tools/ready.py
vmark mark 0 pwl(0 0 {tramp} 0 {tramp+1n} {vdd})

* REFERENCES from t = 0
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 50
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 50
vcm vcm0 0 {vcm}
rcm vcm0 vcm 50

* the operating point at 0 V supply holds nodes only by charge, as in the convert bench
.option reltol=1e-3 rshunt=1e10 minbreak=1e-12
.csparam tstop={tstop}
* step limit tc/30, as the convert deck: with tc/25 the 1 us ramp at ss_cold stopped at 5.95 us
* ("timestep too small", doc/failures.md)
.csparam tstep={tc/30}

* Every node goes to the raw file: tools/stress.py reads the voltages across each MOS of half A.
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
write stress.raw
let vdd = v(vddr)
wrdata codes.txt vdd valid code7 code6 code5 code4 code3 code2 code1 code0 mark
.endc
.end
