.subckt pa_out drain gate gate_a gate_b gate_c main_off rep kick_rep vgb vgb_m vgb_a vgb_b vgb_c vss

* main slice, 140 fingers of 5 um, full power alone
* 700 um carries the 28 mA knee current in saturation at ss_hot, 11 to 15 mA quiescent
* written as the finger with m, because one ng = 140 instance lumps the card's 35 ohm of gate resistance
xmout drain gate vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=140 ad=0.95p as=0.96p pd=5.38u ps=5.46u

* auxiliary slices for the lower levels, current-limited at every corner
* a alone, a and b, then all three give steps near 6 dB below level 2
xmouta drain gate_a vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=16 ad=0.95p as=0.96p pd=5.38u ps=5.46u
xmoutb drain gate_b vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=16 ad=0.95p as=0.96p pd=5.38u ps=5.46u
xmoutc drain gate_c vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=32 ad=0.95p as=0.96p pd=5.38u ps=5.46u

* replicas in the same finger array
* the replica drain sits near 0.5 V, so the output device carries 150 to 158 times its current
xmrep rep vgb vss vss sg13_hv_nmos w=5u l=0.6u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmkick kick_rep vgb vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=10 ad=0.95p as=1.1p pd=5.38u ps=6.44u

* end dummies
xmdum1 vss vss vss vss sg13_hv_nmos w=5u l=0.6u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u
xmdum2 vss vss vss vss sg13_hv_nmos w=5u l=0.6u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u

* main gate held while the main slice is off
* with its driver off the gate tank still rings from the drain through cgd, and the idle last
* inverter's output followed it to -0.25 V, 1.51 V across a thin oxide at level 2, ff_cold
xmhold gate main_off vss vss sg13_hv_nmos w=5u l=0.6u ng=1 m=10 ad=0.95p as=0.96p pd=5.38u ps=5.46u

* gate resistors, about 1 kohm, fed by the slice bias switches
xrb vgb_m gate vss rppd w=1u l=3.6u
xrba vgb_a gate_a vss rppd w=1u l=3.6u
xrbb vgb_b gate_b vss rppd w=1u l=3.6u
xrbc vgb_c gate_c vss rppd w=1u l=3.6u

.ends
