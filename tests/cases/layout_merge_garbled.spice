.subckt pair a b g vss
X1 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
R1 a b ohms
.ends pair
