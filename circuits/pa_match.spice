.subckt pa_match rfin in gate drain rfout vdd_pa vss

* input network, 50 ohm up to the driver input
xcblk rfin nin1 cap_cmim w=40u l=40u          ; dc block, about 2.4 pF
lin nin1 nin2 5n                             ; series element of the low-pass step-up
rin nin2 in 6.39                             ; q = 12 at 2.44 GHz
xcin in vss cap_cmim w=12u l=12u              ; shunt element with the inverter input

* interstage shunt inductor, resonates the output gate
* tuned with the gate's capacitance on the extraction and on the overlap bound, it leaves the
* last inverter only the tank's loss to supply. The block returns to vss: returned to vgb it
* would sit in series with vgb's filter and turn the branch capacitive
lg gate ng1 2.0n                             ; peak of the bound at ss_hot, p_out within 0.11 dB from 1.6 to 2.4 nH
rg ng1 nblk 2.56                             ; q = 12 at 2.44 GHz
xcblk_gate nblk vss cap_cmim w=82u l=82u       ; 10 pF, -6.5 ohm at 2.44 GHz; 20 pF gained nothing and doubled the charge through rb at enable

* feed, part of the drain's shunt arm
* 70 ohm at 2.44 GHz balances its rf loss against its dc drop at about 12 mA
lch vdd_pa nch 4.6n
rch nch drain 5.88                           ; q = 12, its dc drop counts

* feed supply end decoupled here, so the match does not hang on the supply lead
* 20 pF, 3.3 ohm at 2.44 GHz against 15 ohm of a 1 nH lead
xcsup1 vdd_pa vss cap_cmim w=58u l=58u
xcsup2 vdd_pa vss cap_cmim w=58u l=58u
xcsup3 vdd_pa vss cap_cmim w=58u l=58u
xcsup4 vdd_pa vss cap_cmim w=58u l=58u

* low-pass section, 50 ohm up to 55 + j18 ohm at the drain without the device
* the shunt arm is the device, lch, xcd and the 2f0 trap, the series arm ls. Tuned to 45 + j21
* ohm the drain peaked at 0.97 of its rating into a 2:1 load at ff_cold
xcd drain vss cap_cmim w=16u l=16u                ; 0.39 pF, the off slices add about 0.3 pF

* second harmonic trap at the drain
* below about 2 nH the drain resonates with the traps near 3f0 (94 + j147 ohm at 3f0 with 1.8 nH),
* with 2.7 nH its residual at the mim corners reached 9.9 ohm at 2f0
lt2 drain nt2a 2.5n
rt2 nt2a nt2b 3.19                           ; q = 12 at 2.44 GHz
xct2 nt2b vss cap_cmim w=16.84u l=16.84u       ; 0.425 pF, 4.88 GHz with lt2

* series arm
ls drain nls 3.30n
rls nls nout 4.22                            ; q = 12 at 2.44 GHz

* third harmonic trap after ls, so the drain still sees ls at 3f0
* a small inductor keeps the trap's residual at the mim corners to about 5 ohm against ls's 150
lt3 nout nt3a 1.0n
rt3 nt3a nt3b 1.28                           ; q = 12 at 2.44 GHz
xct3 nt3b vss cap_cmim w=17.75u l=17.75u       ; 0.473 pF, 7.32 GHz with lt3

* dc block to the load, 20 pF
xcb1 nout rfout cap_cmim w=58u l=58u
xcb2 nout rfout cap_cmim w=58u l=58u
xcb3 nout rfout cap_cmim w=58u l=58u
xcb4 nout rfout cap_cmim w=58u l=58u
.ends
