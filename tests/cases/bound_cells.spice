* extracted cells in Magic's form, with one comment and one capacitor that name pre_layout
.subckt pa_out drain gate rep kick_rep vgb vss
X0 vss gate drain vss sg13_hv_nmos ad=950f as=950f pd=5.38u ps=5.38u w=5u l=0.6u pre_layout=0 m=140
X7 vss vgb kick_rep vss sg13_hv_nmos ad=950f as=1.1p pd=5.38u ps=6.44u w=5u l=0.6u pre_layout=0 m=10
X105 vgb gate vss rppd l=3.6u w=1u b=0
* pre_layout=0 in a comment stays as it is
Cw0 drain gate 3.26371e-14
.ends pa_out
.subckt pa_bias rep vss
xmp3 rep pb vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4
.ends
