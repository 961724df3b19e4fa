* probes case: the same half as a flat extracted netlist, x1/n renamed x1_n
.subckt half vin vo vdd vss
X0 vin xmdac_ext_t xmdac_vs vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u
X1 xmdac_ext_t xmdac_ext_b cap_cmim l=5u w=5u
.ends
