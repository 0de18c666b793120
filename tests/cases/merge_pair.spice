* two equal fingers in the format of signoff extract (Magic)
.subckt pair out in vss
X0 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 out in vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
Cw0 in out 2.2e-17
.ends pair
