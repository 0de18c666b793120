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

* choke, shunt element of the output match
* 70 ohm at 2.44 GHz balances its rf loss against its dc drop at about 12 mA
lch vdd_pa nch 4.6n
rch nch drain 5.88                           ; q = 12, its dc drop counts

* choke supply end decoupled here, so the match does not hang on the supply lead
* 20 pF, 3.3 ohm at 2.44 GHz against 15 ohm of a 1 nH lead
xcsup1 vdd_pa vss cap_cmim w=58u l=58u
xcsup2 vdd_pa vss cap_cmim w=58u l=58u
xcsup3 vdd_pa vss cap_cmim w=58u l=58u
xcsup4 vdd_pa vss cap_cmim w=58u l=58u

* drain capacitor
* trims the drain to about 73 ohm real together with the device's own capacitance. A tank that
* shorts the second harmonic would need a loaded q near 3 and lose more in the choke than it gains
xcd drain vss cap_cmim w=14u l=14u

* series element and dc block to the load
xcs1 drain rfout cap_cmim w=33.5u l=33.5u      ; 1.68 pF, 50 ohm up to 73 ohm
.ends
