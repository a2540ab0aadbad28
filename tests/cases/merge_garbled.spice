* garbled merge case, written for the finger-merge tests
.subckt pair a b g vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=0.3p ps=2.2u w=1u l=0.13u pre_layout=0
X1 a g b vss sg13_lv_nmos ad=0.2p pd=1.4u as=x.1p ps=1.2u w=1u l=0.13u pre_layout=0
.ends pair
