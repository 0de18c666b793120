.subckt pa_driver in out drv_on vdd vss

* enable inverter
xmen_n drv_off drv_on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; drives 1.5 mm of header gate in a few ns
xmen_p drv_off drv_on vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 ad=0.76p as=1.36p pd=4.38u ps=8.68u

* supply headers and local decoupling
* the headers carry the mean driver current only, the decoupling MIMs take the 2.44 GHz peaks
* l = 0.2 um cuts the header leakage at ff_hot about four times against l = 0.13 um
xmhdr vdrv drv_off vdd vdd sg13_lv_pmos w=5u l=0.2u ng=1 m=240 ad=0.95p as=0.96p pd=5.38u ps=5.43u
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

.ends
