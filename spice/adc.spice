* souffle-cyclic top: two halves passing the residue back and forth
* ports: vin vcm vrefp vrefn ph selin rest fast dpa dna dpb dnb vdd vss

.subckt adc vin vcm vrefp vrefn ph selin rest fast dpa dna dpb dnb vdd vss

* CLOCKS AND BIAS
xclk ph ck1 ck1e ck2 ck2e rest vdd vss clkgen
xbias fast iba ibb vdd vss biasgen
xlad vrefp vrefn vcm vthh vthl vx vss ladder

* HALF A: samples on ck1, amplifies on ck2
xa vin vob selin voa voa suma vx vthh vthl vrefp vrefn ck1 ck1e ck2 dpa dna iba vdd vss half

* HALF B: samples on ck2, amplifies on ck1; its external input is never selected
xb vss voa vss vob vob sumb vx vthh vthl vrefp vrefn ck2 ck2e ck1 dpb dnb ibb vdd vss half

* ESTIMATED WIRE LOADS
* each residue runs about 150 um to the other half's mux
xwa voa vss cparasitic C=25f
xwb vob vss cparasitic C=25f
.ends adc
