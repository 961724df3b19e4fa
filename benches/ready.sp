* ready: conversions right after the range pin and the clock switch fast, slow and fast again
.param vdd=1.2 vcm=0.6 vrefp=0.85 vrefn=0.35
.param tcf=125n tcs=500n
.param lsb={(vrefp-vrefn)/256}
* reset is released between clock edges after 10 us; the clock, FAST and VIN come from the card
.param trst={80.25*tcf}
.include ../spice/adc.spice
.include ../spice/sequencer.spice
.include ../build/benches/ready.spice

xadc vin vcm vrefp vrefn ph selin rest fastpin dpa dna dpb dnb vdd 0 adc
xseq clk rst_n dpa dna dpb dnb ph selin rest code7 code6 code5 code4 code3 code2 code1 code0 valid sample vdd 0 sequencer

* CLOCK, RESET, RANGE PIN AND INPUT
rclk vclock_src clk 50
vrst rst0 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst0 rst_n 50
rfast vfast_src fastpin 50
rin vready_src vin 1k

* SOURCES
vdd vdd 0 {vdd}
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 50
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 50
vcm vcm0 0 {vcm}
rcm vcm0 vcm 50

* as in the convert bench
.option reltol=1e-3 rshunt=1e10 minbreak=1e-12
.csparam tstop={tstop}
.csparam tstep={tcf/25}
.save v(vdd) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(fastpin)

* the analysis runs from the control section alone: with a .tran card too, batch mode runs it twice
.control
set wr_singlescale
set wr_vecnames
tran $&tstep $&tstop
let mark = v(fastpin)
wrdata codes.txt vdd valid code7 code6 code5 code4 code3 code2 code1 code0 mark
.endc
.end
