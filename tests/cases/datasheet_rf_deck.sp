datasheet_rf substitution case, the rf bench's tuned lines around a stand-in amplifier
.param f0=2.44e9 pav_dbm=-4
.param vsig={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}
vsup vdd 0 1.2
vsuppa vdd_pa 0 1.2
vsrc src 0 dc 0 sin(0 {vsig} {f0} 0.2n)
rsrc src rfin 50
rload rfout 0 50
xpa rfin rfout vdd vdd_pa 0 stand_in
.control
save v(rfout) v(xpa.drain) v(xpa.gate) i(vsup) i(vsuppa) v(vdd) v(vdd_pa)
tran 10p 150n 0 10p

* the last 20 cycles at 2.44e9, from 141.803n
linearize v(rfout) v(xpa.drain) v(xpa.gate) i(vsup) i(vsuppa) v(vdd) v(vdd_pa)
let t1 = 150n - 20/2.44e9
let t2 = 150n
let vcos = v(rfout)*cos(2*pi*2.44e9*time)
let vsin = v(rfout)*sin(2*pi*2.44e9*time)
meas tran qcos integ vcos from=141.803n to=150n
meas tran qsin integ vsin from=141.803n to=150n

* second and third harmonic at 4.88e9 and 7.32e9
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
let vdg = v(xpa.drain) - v(xpa.gate)
meas tran drain_max max v(xpa.drain) from=141.803n to=150n
meas tran hv_max max vdg from=141.803n to=150n
meas tran gate_max max v(xpa.gate) from=141.803n to=150n
meas tran gate_min min v(xpa.gate) from=141.803n to=150n
let lv_span = v(xpa.gate)
meas tran lv_max max lv_span from=141.803n to=150n
print pout_dbm de_pct stress_ratio
print h2_dbc h3_dbc
.endc
.end
