* two-finger merge case, written for the finger-merge tests
.subckt single d g s vss
X0 d g s vss sg13_lv_nmos ad=0.3p pd=1.6u as=0.45p ps=2.0u w=2.5u l=0.13u pre_layout=0
X1 d g s vss sg13_lv_nmos ad=0.3p pd=1.6u as=0.45p ps=2.0u w=2.5u l=0.13u pre_layout=0
.ends single
