.subckt pa_driver in out drv_on vdd vss

* enable inverter
xmen_n drv_off drv_on vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmen_p drv_off drv_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* supply header and local decoupling
* the header carries the mean driver current only, the decoupling MIM takes the 2.44 GHz peaks
xmhdr vdrv drv_off vdd vdd sg13_lv_pmos w=500u l=0.13u ng=100 ad=95p as=96.5p pd=538u ps=548.6u
xcdec1 vdrv vss cap_cmim w=50u l=50u
xcdec2 vdrv vss cap_cmim w=50u l=50u

* input inverter, self-biased through rf
xm1n x1 in vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
xm1p x1 in vdrv vdd sg13_lv_pmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xrf x1 in vss rppd w=0.5u l=37u       ; about 20 kohm, keeps the input pole far below 2.44 GHz

* middle inverter, ac coupled and self-biased on its own
* with a dc-coupled middle stage the idle chain rests on a trip point, and the crowbar
* current through vdrv then closes a slow relaxation loop
xc12 x1 x1b cap_cmim w=26u l=26u                       ; 1 pF, five times the stage input
xm2n x2 x1b vss vss sg13_lv_nmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
xm2p x2 x1b vdrv vdd sg13_lv_pmos w=65u l=0.13u ng=12 ad=12.35p as=13.98p pd=69.56u ps=80.99u
xrf2 x2 x1b vss rppd w=0.5u l=37u

* last inverter, about 3.5 above the middle one
xm3n x3 x2 vss vss sg13_lv_nmos w=100u l=0.13u ng=20 ad=19p as=20.5p pd=107.6u ps=118.2u
xm3p x3 x2 vdrv vdd sg13_lv_pmos w=220u l=0.13u ng=44 ad=41.8p as=43.3p pd=236.7u ps=247.3u

* coupling to the output gate, four times its gate capacitance with miller
xcc1 x3 out cap_cmim w=57u l=57u
xcc2 x3 out cap_cmim w=57u l=57u
xcc3 x3 out cap_cmim w=57u l=57u

* wire loads, estimated
xw1 x1 vss cparasitic c=5f
xw1b x1b vss cparasitic c=5f
xw2 x2 vss cparasitic c=15f
xw3 x3 vss cparasitic c=40f
xw4 out vss cparasitic c=30f
.ends
