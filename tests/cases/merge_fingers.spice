* merge_fingers case: a flat extracted cell with three fingers of one device (the third drawn the
* other way round), a dummy tied off, a dummy tied to a net, a second device, wiring capacitance and
* two fingers of a device with drain and source on one net, its diffusion all on the drain side
.subckt cell a b g vdd vss
X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u
+ l=0.5u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X4 a a a vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
X5 a g b vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X6 a b cap_cmim l=6u w=6u
Cw0 a g 1.5e-16
X7 a g a vss sg13_lv_nmos ad=2p pd=8u as=0 ps=0 w=1u l=0.2u pre_layout=0
X8 a g a vss sg13_lv_nmos ad=2p pd=8u as=0 ps=0 w=1u l=0.2u pre_layout=0
.ends
