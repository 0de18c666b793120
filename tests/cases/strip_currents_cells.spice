* pa_core, extracted by the project
.subckt pa_core in gate drain bias_on drv_on kick vdd vss
X0 vdd xdrv_drv_off xdrv_vfront vdd sg13_lv_pmos ad=991.666667f as=950f pd=5.67444444u ps=5.38u w=5u l=0.2u pre_layout=0 m=72
X1 vss gate drain vss sg13_hv_nmos ad=950f as=950f pd=5.38u ps=5.38u w=5u l=0.6u pre_layout=0 m=140
X2 vdd xdrv_drv_off xdrv_vdrv vdd sg13_lv_pmos ad=962.5f as=950f pd=5.46833333u ps=5.38u w=5u l=0.2u pre_layout=0 m=240
X5 xdrv_x3 xdrv_x2 vss vss sg13_lv_nmos ad=950f as=1.05714286p pd=5.38u ps=6.13714286u w=5u l=0.13u pre_layout=0 m=14
X35 xdrv_vdrv xdrv_x2 xdrv_x3 vdd sg13_lv_pmos ad=995.37931f as=995.37931f pd=5.6662069u
+ ps=5.6662069u w=5.1u l=0.13u pre_layout=0 m=29
X48 xdrv_x2 xdrv_x1b xdrv_vfront vdd sg13_lv_pmos ad=1.12426667p as=1.12426667p pd=6.45777778u ps=6.45777778u w=5.44u l=0.13u pre_layout=0 m=9
X122 xdrv_x2 xdrv_x1b vss vss sg13_lv_nmos ad=1.064p as=1.484p pd=5.98u ps=8.93u w=5.6u l=0.13u pre_layout=0 m=4
X151 xdrv_x1 in vss vss sg13_lv_nmos ad=855f as=1.53p pd=4.88u ps=9.68u w=4.5u l=0.13u pre_layout=0 m=2
X214 xdrv_x1 in xdrv_vfront vdd sg13_lv_pmos ad=855f as=1.1925p pd=4.88u ps=7.28u w=4.5u l=0.13u pre_layout=0 m=4
X543 vgb gate vss rppd l=3.6u w=1u b=0
C1 gate vss 12.5f
.ends pa_core

.subckt pa_match rfin in gate drain rfout vdd_pa vss
lg in gate 2n
.ends pa_match
