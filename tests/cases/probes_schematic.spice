* probes case: a half as the schematic writes it, with the bootstrap net inside its MDAC
.subckt mdac vin vs vdd vss
XM1 vin ext_t vs vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 ext_t ext_b cap_cmim w=5e-6 l=5e-6 m=1
.ends
.subckt half vin vo vdd vss
xmdac vin vs vdd vss mdac
.ends
