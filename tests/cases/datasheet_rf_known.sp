datasheet_rf reading case, load voltage and supply power with a known answer
* 1 V at the carrier, 0.1 V at the second and 0.025119 V at the third harmonic (-20 and -32 dBc)
v1 a 0 dc 0 sin(0 1 2.44e9 0 0 0)
v2 b a dc 0 sin(0 0.1 4.88e9 0 0 40)
v3 c b dc 0 sin(0 0.025119 7.32e9 0 0 -70)

* 1 mohm keeps an inductive load from closing a loop of voltage sources at dc
rsource c rfout 1m
rload rfout 0 50

* 12 mW from vdd_pa
vsuppa vdd_pa 0 1.2
rsupply vdd_pa 0 120

.control
save v(rfout) v(vdd_pa) i(vsuppa)
tran 10p 150n 0 10p
linearize v(rfout) v(vdd_pa) i(vsuppa)
let vcos = v(rfout)*cos(2*pi*2.44e9*time)
meas tran qcos integ vcos from=141.803n to=150n
let ppa = -v(vdd_pa)*i(vsuppa)
meas tran ppa_w avg ppa from=141.803n to=150n
.endc
.end
