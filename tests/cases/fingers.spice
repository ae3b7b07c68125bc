* three fingers of one device, the middle one drawn source first, and a lone device
.subckt pair a b g vss
X0 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=0.13u pre_layout=0
X1 vss g a vss sg13_lv_nmos ad=3p pd=12u as=0.5p ps=2u
+ w=10u l=0.13u pre_layout=0
X2 a g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=10u l=0.13u pre_layout=0
X3 b g vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.13u pre_layout=0
X4 b a cap_cmim l=10u w=10u
C0 a vss 1.5f
.ends pair
