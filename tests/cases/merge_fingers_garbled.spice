* merge_fingers case: a MOS line that lost its bulk node
.subckt cell a b g vss
X0 a g b sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
.ends
