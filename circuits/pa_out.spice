.subckt pa_out drain gate rep kick_rep vgb vss

* output device, 140 fingers of 5 um
* 700 um carries the 28 mA knee current in saturation at ss_hot, 11 to 15 mA quiescent
* written as the finger with m, because one ng = 140 instance lumps the card's 35 ohm of gate resistance
xmout drain gate vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=140 ad=0.95p as=0.96p pd=5.38u ps=5.46u

* replicas in the same finger array
* the replica drain sits near 0.5 V, so the output device carries 150 to 158 times its current
xmrep rep vgb vss vss sg13_hv_nmos w=5u l=0.6u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmkick kick_rep vgb vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=10 ad=0.95p as=1.1p pd=5.38u ps=6.44u

* end dummies
xmdum1 vss vss vss vss sg13_hv_nmos w=5u l=0.6u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmdum2 vss vss vss vss sg13_hv_nmos w=5u l=0.6u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* gate resistor, about 1 kohm
xrb vgb gate vss rppd w=1u l=3.6u

.ends
