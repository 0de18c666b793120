.subckt pa_driver in out out_a out_b out_c main_off drv_on slice_on3 slice_on2 slice_on1 slice_on0 vgb vgb_m vgb_a vgb_b vgb_c vdd vss

* enable inverter
xmen_n drv_off drv_on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmen_p drv_off drv_on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 ad=0.76p as=1.36p pd=4.38u ps=8.68u

* slice enables
xmsm_n main_off slice_on3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u     ; drives 1.2 mm of header gate in a few ns
xmsm_p main_off slice_on3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 ad=0.76p as=1.36p pd=4.38u ps=8.68u
xmsa_n off_a slice_on0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsa_p off_a slice_on0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsb_n off_b slice_on1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsb_p off_b slice_on1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmsc_n off_c slice_on2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmsc_p off_c slice_on2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* slice gate bias, vgb while on, vss while off
* an off slice's gate must sit at 0 V: at vgb its channel would conduct from the drain's swing
xmbm_p vgb_m main_off vgb vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmbm_n vgb_m main_off vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcbm vgb_m vss cap_cmim w=26u l=26u                                                              ; 1 pF, keeps the gate's rf off the switch
xmba_p vgb_a off_a vgb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmba_n vgb_a off_a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcba vgb_a vss cap_cmim w=18u l=18u
xmbb_p vgb_b off_b vgb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbb_n vgb_b off_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcbb vgb_b vss cap_cmim w=18u l=18u
xmbc_p vgb_c off_c vgb vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmbc_n vgb_c off_c vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcbc vgb_c vss cap_cmim w=18u l=18u

* supply headers and local decoupling
* the headers carry the mean driver current only, the decoupling MIMs take the 2.44 GHz peaks
* l = 0.2 um cuts the header leakage at ff_hot about four times against l = 0.13 um
xmhdr vdrv main_off vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=240 ad=0.95p as=0.96p pd=5.38u ps=5.43u
xcdec1 vdrv vss cap_cmim w=50u l=50u
xcdec2 vdrv vss cap_cmim w=50u l=50u
xcdec3 vdrv vss cap_cmim w=50u l=50u
xcdec4 vdrv vss cap_cmim w=50u l=50u
xcdec5 vdrv vss cap_cmim w=50u l=50u
xcdec6 vdrv vss cap_cmim w=50u l=50u
xcdec7 vdrv vss cap_cmim w=50u l=50u
xcdec8 vdrv vss cap_cmim w=50u l=50u

* the first two stages get a supply of their own
* on a shared vdrv the last stage's crowbar current moved their trip points and, at ff_hot,
* closed a 50 MHz loop through the self-bias nodes
xmhdr2 vfront drv_off vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=72 ad=0.95p as=0.97p pd=5.38u ps=5.53u
xcfront1 vfront vss cap_cmim w=50u l=50u
xcfront2 vfront vss cap_cmim w=50u l=50u

* input inverter, self-biased through rf
xm1n x1 in vss vss sg13_lv_nmos w=4.5u l=0.13u ng=1 m=2 ad=0.86p as=1.53p pd=4.88u ps=9.68u     ; p/n of 2 puts the trip point near mid-supply
xm1p x1 in vfront vdd sg13_lv_pmos w=4.5u l=0.13u ng=1 m=4 ad=0.86p as=1.19p pd=4.88u ps=7.28u
xrf x1 in vss rppd w=0.5u l=37u       ; about 20 kohm, keeps the input pole far below 2.44 GHz

* middle inverter, ac coupled and self-biased on its own
* with a dc-coupled middle stage the idle chain rests on a trip point, and the crowbar
* current through vdrv then closes a slow relaxation loop
xc12 x1 x1b cap_cmim w=26u l=26u                       ; 1 pF, about three times the stage input
xm2n x2 x1b vss vss sg13_lv_nmos w=5.6u l=0.13u ng=1 m=4 ad=1.06p as=1.27p pd=5.98u ps=7.46u
xm2p x2 x1b vfront vdd sg13_lv_pmos w=5.44u l=0.13u ng=1 m=9 ad=1.03p as=1.13p pd=5.82u ps=6.46u
xrf2 x2 x1b vss rppd w=0.5u l=37u

* last inverter, about 3 above the middle one
* with the gate resonated it supplies only the tank's loss, so 70/148 um and a 22/49 um middle
* stage hold the overlap bound at ss_hot for about 1.2 mW less at tt than 105/230 and 34/76 um
xm3n x3 x2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=14 ad=0.95p as=1.01p pd=5.38u ps=5.79u
xm3p x3 x2 vdrv vdd sg13_lv_pmos w=5.1u l=0.13u ng=1 m=29 ad=0.97p as=1.0p pd=5.49u ps=5.68u

* coupling to the output gate, 7.3 pF
* the interstage inductor carries the gate's current, so cc only has to be large against the
* tank's impedance. It charges through rb at enable, with the gate and the inductor's dc block
* top plate on the gate, so the bottom plate's substrate capacitance loads the last inverter
xcc1 out x3 cap_cmim w=40u l=40u
xcc2 out x3 cap_cmim w=40u l=40u
xcc3 out x3 cap_cmim w=40u l=40u

* auxiliary slice segments, each on its own switched supply
* a segment is off with its header and its output clamped to vss, so its cc sees a static node. the aux gates have no tank,
* so they are about 100 degrees from the resonated main gate and never run with it
* slice a, 16 fingers
xmha vaux_a off_a vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=8 ad=0.95p as=0.96p pd=5.38u ps=5.43u
xcda vaux_a vss cap_cmim w=40u l=40u
xmpa_n ya x2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmpa_p ya x2 vaux_a vdd sg13_lv_pmos w=5.1u l=0.13u ng=1 m=2 ad=0.97p as=1.0p pd=5.49u ps=5.68u
xmla_n xa ya vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmla_p xa ya vaux_a vdd sg13_lv_pmos w=5.1u l=0.13u ng=1 m=5 ad=0.97p as=1.0p pd=5.49u ps=5.68u
xmka xa off_a vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u        ; holds xa against the off gate's feedthrough
xcca out_a xa cap_cmim w=26.5u l=26.5u                        ; 1.05 pF, about four times the slice gate

* slice b, 16 fingers
xmhb vaux_b off_b vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=8 ad=0.95p as=0.96p pd=5.38u ps=5.43u
xcdb vaux_b vss cap_cmim w=40u l=40u
xmpb_n yb x2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmpb_p yb x2 vaux_b vdd sg13_lv_pmos w=5.1u l=0.13u ng=1 m=2 ad=0.97p as=1.0p pd=5.49u ps=5.68u
xmlb_n xb yb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmlb_p xb yb vaux_b vdd sg13_lv_pmos w=5.1u l=0.13u ng=1 m=5 ad=0.97p as=1.0p pd=5.49u ps=5.68u
xmkb xb off_b vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xccb out_b xb cap_cmim w=26.5u l=26.5u

* slice c, 32 fingers
xmhc vaux_c off_c vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=15 ad=0.95p as=0.96p pd=5.38u ps=5.43u
xcdc1 vaux_c vss cap_cmim w=40u l=40u
xcdc2 vaux_c vss cap_cmim w=40u l=40u
xmpc_n yc x2 vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmpc_p yc x2 vaux_c vdd sg13_lv_pmos w=5.1u l=0.13u ng=1 m=4 ad=0.97p as=1.0p pd=5.49u ps=5.68u
xmlc_n xc yc vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=4 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmlc_p xc yc vaux_c vdd sg13_lv_pmos w=5.1u l=0.13u ng=1 m=10 ad=0.97p as=1.0p pd=5.49u ps=5.68u
xmkc xc off_c vss vss sg13_lv_nmos w=5u l=0.13u ng=1 m=4 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xccc out_c xc cap_cmim w=37.5u l=37.5u

.ends
