* loop case: a half as the schematic writes it, its four bootstrap capacitors inside its MDAC
.subckt mdac vin vs vdd vss
XC1 ext_t ext_b cap_cmim w=5e-6 l=5e-6 m=1
XC2 loop_t loop_b cap_cmim w=5e-6 l=5e-6 m=1
XC3 smp_t smp_b cap_cmim w=5e-6 l=5e-6 m=1
XC4 fb_t fb_b cap_cmim w=5e-6 l=5e-6 m=1
XM1 vo fb_g vs vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM2 vo loop_g vs vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM3 vo smp_g vs vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt half vin_ext vin_loop selin vo vf sum vx vthh vthl vrefp vrefn ps pse pa dp dn ib vdd vss
xmdac vin_ext vo vdd vss mdac
.ends
