* finger array like pa_out in the format of signoff extract (Magic): six output fingers, replica, three kick fingers, two dummies, rb and wiring
.subckt pa_out drain gate rep kick_rep vgb vss
X0 drain gate vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.6u pre_layout=0
X1 vss gate drain vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X2 vss vss vss vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X3 drain gate vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X4 kick_rep vgb vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.6u pre_layout=0
X5 vss gate drain vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X6 rep vgb vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X7 vss vgb kick_rep vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X8 drain gate vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X9 kick_rep vgb vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X10 vss gate drain vss sg13_hv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X11 vgb gate vss rppd l=3.6u w=1u b=0
X12 vss vss vss vss sg13_hv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.6u pre_layout=0
Cw0 drain gate 2.1433e-15
Cw1 drain vss 4.78e-14
Cw2 gate vss 1.6244e-14
Cw3 gate net_40_2 1.1e-17
Cw4 kick_rep vgb 3.12e-16
Cw5 kick_rep vss 2.0471e-15
Cw6 net_40_2 vgb 1.1e-17
Cw7 net_40_2 vss 3.7133e-16
Cw8 rep vgb 1.562e-16
Cw9 rep vss 1.0138e-15
Cw10 vgb vss 3.2561e-15
Rfloat0 net_40_2 0 1e15
.ends pa_out
