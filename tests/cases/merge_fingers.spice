* merge case, written for the finger-merge tests
.subckt pair a b g h vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0
X1 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.1p ps=1.2u w=1u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.5p pd=3.0u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=1u l=0.5u pre_layout=0
X5 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.2p ps=1.4u w=2u l=0.13u pre_layout=0
X6 a b vss rppd l=20u w=0.5u b=0
Cw0 a g 1.5e-16
Cw1 b vss 2.25e-16
.ends pair
