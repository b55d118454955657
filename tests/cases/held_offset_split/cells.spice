* a cut-down extracted core, one device of each kind
.subckt zardi_core inp inn outp outn vbn vsrc hold rst vdd vss
X0 xgm_xstack_sa vbn vss vss sg13_lv_nmos ad=1.7p pd=8.76u as=1.7p ps=8.76u w=8u l=2u pre_layout=0
X1 xa inp xgm_xstack_sa vss sg13_lv_nmos ad=1.9p pd=20.76u as=1.9p ps=20.76u w=10u l=0.7u pre_layout=0
X2 ya vsrc vdd_a vdd sg13_lv_pmos ad=1.4p pd=7.9u as=1.4p ps=7.9u w=7.6u l=1.2u
+ pre_layout=0
X3 outp vss cap_cmim l=16.4u w=16.4u
X4 xgm_xstack_sa xgm_xstack_sb vss rppd l=6u w=1u
X5 inp hold inn vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.13u pre_layout=0
X6 vss vss vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=8u l=2u pre_layout=0
.ends zardi_core
