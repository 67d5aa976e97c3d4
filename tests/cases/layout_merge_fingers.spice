* three fingers of one device, a neighbour on other nets, a MIM and wiring
.subckt pair a b g tail vdd vss
X1 a g b vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=1u l=0.13u pre_layout=0
X3 a g tail vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X4 a b cap_cmim l=1.145u w=1.145u
X5 a g b vss sg13_lv_nmos ad=0.5p pd=5u as=0.6p ps=6u
+ w=2u l=0.13u pre_layout=0
X6 a g b vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X7 vdd g a vdd sg13_lv_pmos ad=0.7p pd=7u as=0.1p ps=1u w=1u l=0.13u pre_layout=0
X8 a g vdd vdd sg13_lv_pmos ad=0.2p pd=2u as=0.9p ps=9u w=1u l=0.13u pre_layout=0
Cw0 a b 1.5e-16
Cw1 a vss 2.25e-15
.ends pair
