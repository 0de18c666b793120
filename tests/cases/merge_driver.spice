* inverter and header in the format of signoff extract (Magic), written to hold an m and a continuation line, with a mim
.subckt pa_driver in out drv_on vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X1 vdrv in out vdd sg13_lv_pmos ad=0.38p pd=4.38u as=0.38p ps=4.38u w=2u l=0.13u pre_layout=0
X2 vss in out vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=0.13u pre_layout=0
X3 out in vdrv vdd sg13_lv_pmos ad=0.38p pd=4.38u as=0.68p ps=4.68u w=2u l=0.13u
+ pre_layout=0 m=2
X4 vdrv vss cap_cmim l=20u w=20u
X5 vdd drv_on vdrv vdd sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.2u pre_layout=0
X6 vdrv drv_on vdd vdd sg13_lv_pmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.2u pre_layout=0
Cw0 in out 1.372e-16
Cw1 in vss 4.41e-16
Cw2 out vdrv 6.2e-16
Cw3 out vss 3.03e-16
Cw4 vdrv vss 1.1925e-13
Cw5 drv_on vdd 2.1e-16
.ends pa_driver
