* loop case: the same half as a flat extracted netlist, xmdac/n renamed xmdac_n
.subckt half vin_ext vin_loop selin vo vf sum vx vthh vthl vrefp vrefn ps pse pa dp dn ib vdd vss
X1 xmdac_ext_t xmdac_ext_b cap_cmim l=5u w=5u
X2 xmdac_loop_t xmdac_loop_b cap_cmim l=5u w=5u
X3 xmdac_smp_t xmdac_smp_b cap_cmim l=5u w=5u
X4 xmdac_fb_t xmdac_fb_b cap_cmim l=5u w=5u
X5 vo xmdac_fb_g xmdac_vs vss sg13_lv_nmos w=1u l=0.13u
X6 vo xmdac_loop_g xmdac_vs vss sg13_lv_nmos w=1u l=0.13u
X7 vo xmdac_smp_g xmdac_vs vss sg13_lv_nmos w=1u l=0.13u
.ends
