* output slices in the format of signoff extract (Magic): a dummy, four main fingers, two fingers each of slices c, b and a on one island, two hold fingers, and a driver slice's clamp and last NMOS on one drain
.subckt slices drain gate gate_a gate_b gate_c main_off vss
X0 vss vss vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X1 vss gate drain vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X2 drain gate vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X3 vss gate drain vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X4 drain gate vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X5 vss gate_c drain vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X6 drain gate_c vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X7 vss gate_b drain vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X8 drain gate_b vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X9 vss gate_a drain vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X10 drain gate_a vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.6u pre_layout=0
X11 gate main_off vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.6u pre_layout=0
X12 vss main_off gate vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X13 xdrv_xa xdrv_off_a vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X14 vss xdrv_off_a xdrv_xa vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X15 xdrv_xa xdrv_ya vss vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X16 vss xdrv_ya xdrv_xa vss sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
Cw0 drain gate 2.1e-15
Cw1 drain gate_a 2.4e-16
Cw2 drain gate_c 4.8e-16
Cw3 gate_a gate_b 3.1e-17
Cw4 gate_b gate_c 2.9e-17
Cw5 gate main_off 1.2e-16
Cw6 xdrv_xa xdrv_ya 3.3e-16
Cw7 drain vss 4.2e-14
.ends slices
