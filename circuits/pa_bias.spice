.subckt pa_bias rep kick_rep vgb nb pb kick vdd vss

* threshold-referenced core
* the current is the vgs of xmn1 across xr. It is nearly flat over the corners, unlike a
* constant-gm current, which followed mobility from 17 to 45 uA
xmn1 nb nr vss vss sg13_lv_nmos w=10u l=1u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u          ; 40 uA near threshold
xmn2 pb nb nr vss sg13_lv_nmos w=8u l=2u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u           ; holds the full supply in power-down, so w/l stays low
xmp1 pb pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u      ; two 5/0.5 um units of 20 uA
xmp2 nb pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xr nr vss vss rppd w=1u l=34u                                                                 ; about 9 kohm

* replica feed and servo
xmp3 rep pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=4 ad=0.95p as=0.95p pd=5.38u ps=5.38u     ; four units, 85 uA into one finger
xmpu vgb pb vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 ad=0.95p as=0.95p pd=5.38u ps=5.38u         ; follower bias, one unit
xmf vss rep vgb vgb sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u        ; own well, holds rep about 0.5 V below vgb
xrz rep comp vss rppd w=1u l=7.5u                                                             ; about 2 kohm
xcc comp vss cap_cmim w=25.8u l=25.8u                                                         ; 1 pF

* charge boost
* rep rises toward vdd while vgb is low, so xmg conducts during the charge and carries
* under 2 uA once the loop has settled
xmg pull rep vss vss sg13_hv_nmos w=40u l=0.6u ng=2 ad=7.6p as=13.6p pd=40.76u ps=81.36u     ; thick oxide, so its threshold tracks the replica
xmd pull pull vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=2 ad=0.95p as=0.95p pd=5.38u ps=5.38u
xmo vgb pull vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=8 ad=0.95p as=0.95p pd=5.38u ps=5.38u    ; 1:4 mirror

* rep held low in power-down
* a floating rep would turn on xmg and fight the vgb clamp
xmpw down vss vdd vdd sg13_lv_pmos w=0.5u l=8u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnw down nb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmcr rep down vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* kick gate: pb while kick is high, vdd otherwise
xmkn kickb kick vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmkp kickb kick vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmtn pkick kick pb vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmtp pkick kickb pb vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmoff pkick kick vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u    ; stops the kick feed as fast as xmsw opens

* kick feed and replica join rep
xmk1 kick_rep pkick vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 m=40 ad=0.95p as=0.95p pd=5.38u ps=5.38u  ; forty units for ten fingers
xmsw rep kick kick_rep vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u

* rf filter on vgb, about 2 pF
xcf vgb vss cap_cmim w=36.5u l=36.5u

.ends
