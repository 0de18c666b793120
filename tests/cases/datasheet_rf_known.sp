datasheet_rf reading case, load voltage and supply power with a known answer
* 1 V at the carrier, 0.1 V at the second and 0.025119 V at the third harmonic (-20 and -32 dBc).
* The tones follow f0, so a retuned deck must move its harmonic terms with them to read the same
.param f0=2.44e9 pav_dbm=-4
v1 a 0 dc 0 sin(0 1 {f0} 0 0 0)
v2 b a dc 0 sin(0 0.1 {2*f0} 0 0 40)
v3 c b dc 0 sin(0 0.025119 {3*f0} 0 0 -70)

* 1 mohm keeps an inductive load from closing a loop of voltage sources at dc
rsource c rfout 1m
rload rfout 0 50

* 12 mW from vdd_pa, 1.2 mW from vdd
vsuppa vdd_pa 0 1.2
rsupply vdd_pa 0 120
vsup vdd 0 1.2
rcore vdd 0 1.2k

.control
save v(rfout) v(vdd_pa) v(vdd) i(vsuppa) i(vsup)
tran 10p 150n 0 10p
linearize v(rfout) v(vdd_pa) v(vdd) i(vsuppa) i(vsup)
let t1 = 150n - 20/2.44e9
let t2 = 150n

let vcos = v(rfout)*cos(2*pi*2.44e9*time)
let vsin = v(rfout)*sin(2*pi*2.44e9*time)
meas tran qcos integ vcos from=141.803n to=150n
meas tran qsin integ vsin from=141.803n to=150n
let amplitude = 2*sqrt(qcos^2 + qsin^2)/(t2 - t1)
let pout_w = amplitude^2/(2*50)
let pout_dbm = 10*log10(pout_w/1e-3)

let h2cos = v(rfout)*cos(2*pi*4.88e9*time)
let h2sin = v(rfout)*sin(2*pi*4.88e9*time)
let h3cos = v(rfout)*cos(2*pi*7.32e9*time)
let h3sin = v(rfout)*sin(2*pi*7.32e9*time)
meas tran q2cos integ h2cos from=141.803n to=150n
meas tran q2sin integ h2sin from=141.803n to=150n
meas tran q3cos integ h3cos from=141.803n to=150n
meas tran q3sin integ h3sin from=141.803n to=150n
let h2_dbc = 10*log10((q2cos^2 + q2sin^2)/(qcos^2 + qsin^2))
let h3_dbc = 10*log10((q3cos^2 + q3sin^2)/(qcos^2 + qsin^2))

let ppa = -v(vdd_pa)*i(vsuppa)
let pcore = -v(vdd)*i(vsup)
meas tran ppa_w avg ppa from=141.803n to=150n
meas tran pcore_w avg pcore from=141.803n to=150n
let de_pct = 100*pout_w/ppa_w

* stress stands in as the supply over 3.3 V, 0.3636
meas tran drain_max max v(vdd_pa) from=141.803n to=150n
meas tran hv_max max v(vdd_pa) from=141.803n to=150n
meas tran gate_max max v(vdd) from=141.803n to=150n
meas tran gate_min min v(vdd) from=141.803n to=150n
meas tran lv_max max v(vdd) from=141.803n to=150n
let stress_ratio = drain_max/3.3

print pout_dbm de_pct stress_ratio
print h2_dbc h3_dbc
.endc
.end
