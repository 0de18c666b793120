.subckt pa_driver in out drv_on vdd vss

* enable inverter
xmen_n drv_off drv_on vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; drives 1.5 mm of header gate in a few ns
xmen_p drv_off drv_on vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* supply headers and local decoupling
* the headers carry the mean driver current only, the decoupling MIMs take the 2.44 GHz peaks
* l = 0.2 um cuts the header leakage at ff_hot about four times against l = 0.13 um
xmhdr vdrv drv_off vdd vdd sg13_lv_pmos w=1200u l=0.2u ng=240 ad=228p as=229.5p pd=1291u ps=1302u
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
xmhdr2 vfront drv_off vdd vdd sg13_lv_pmos w=360u l=0.2u ng=72 ad=68.4p as=69.9p pd=387.4u ps=398u
xcfront1 vfront vss cap_cmim w=50u l=50u
xcfront2 vfront vss cap_cmim w=50u l=50u

* input inverter, self-biased through rf
xm1n x1 in vss vss sg13_lv_nmos w=9u l=0.13u ng=2 ad=1.71p as=3.06p pd=9.76u ps=19.36u     ; p/n of 2 puts the trip point near mid-supply
xm1p x1 in vfront vdd sg13_lv_pmos w=18u l=0.13u ng=4 ad=3.42p as=4.77p pd=19.52u ps=29.12u
xrf x1 in vss rppd w=0.5u l=37u       ; about 20 kohm, keeps the input pole far below 2.44 GHz

* middle inverter, ac coupled and self-biased on its own
* with a dc-coupled middle stage the idle chain rests on a trip point, and the crowbar
* current through vdrv then closes a slow relaxation loop
xc12 x1 x1b cap_cmim w=26u l=26u                       ; 1 pF, about three times the stage input
xm2n x2 x1b vss vss sg13_lv_nmos w=45u l=0.13u ng=8 ad=8.55p as=10.24p pd=48.04u ps=59.89u
xm2p x2 x1b vfront vdd sg13_lv_pmos w=98u l=0.13u ng=18 ad=18.62p as=20.25p pd=104.8u ps=116.3u
xrf2 x2 x1b vss rppd w=0.5u l=37u

* last inverter, about 3 above the middle one
xm3n x3 x2 vss vss sg13_lv_nmos w=130u l=0.13u ng=26 ad=24.7p as=26.2p pd=139.9u ps=150.5u
xm3p x3 x2 vdrv vdd sg13_lv_pmos w=286u l=0.13u ng=56 ad=54.34p as=55.87p pd=307.3u ps=318.1u

* coupling to the output gate, 14.7 pF, large against the gate's capacitance with miller
xcc1 x3 out cap_cmim w=57u l=57u
xcc2 x3 out cap_cmim w=57u l=57u
xcc3 x3 out cap_cmim w=57u l=57u

* wire loads, estimated
xw0 drv_off vss cparasitic c=30f
xw1 x1 vss cparasitic c=5f
xw1b x1b vss cparasitic c=5f
xw2 x2 vss cparasitic c=15f
xw3 x3 vss cparasitic c=40f
xw4 out vss cparasitic c=30f
.ends
