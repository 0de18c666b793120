.subckt pa_bias rep kick_rep vgb nb pb kick vdd vss

* constant-gm core
xmn1 nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn2 pb nb nr vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u          ; k = 4, w/l kept low because it leaks from pb in power-down
xmp1 pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xmp2 nb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xr nr vss vss rppd w=1u l=25u                                                          ; about 6.6 kohm, 28 uA at tt

* replica feed, one unit
* the unit is wide so it stays near saturation with only vdd minus vgb (about 0.2 V at ss) across it
xmp3 rep pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xrd rep vgb vss rppd w=2u l=0.5u                                                       ; diode link, carries no dc

* kick feed, ten units
xmp4 kick_rep pkick vdd vdd sg13_lv_pmos w=200u l=1u ng=40 ad=38p as=39.5p pd=215.2u ps=225.8u

* kick gate: pb while kick is high, vdd otherwise
xmkn kickb kick vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmkp kickb kick vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtn pkick kick pb vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp pkick kickb pb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmoff pkick kick vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* kick replica joins vgb while kick is high
* a pmos pass device is enough because vgb sits near 0.9 V once the kick current flows
xmsw kick_rep kickb vgb vdd sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u

* rf filter on vgb, about 5 pF
xcf vgb vss cap_cmim w=57.5u l=57.5u

* wire loads, estimated
xw1 nb vss cparasitic c=10f
xw2 pb vss cparasitic c=20f
xw3 pkick vss cparasitic c=20f
xw4 vgb vss cparasitic c=20f
xw5 kick_rep vss cparasitic c=10f
.ends
