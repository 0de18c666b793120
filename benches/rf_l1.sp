ginger-burst output power, gain, efficiency and device stress at 2.44 GHz, power level 1
* written by scripts/level_decks.py from benches/rf.sp, do not edit

.param f0=2.44e9 pav_dbm=-4
.param vsig={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}

* supplies
vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}

* control inputs, held on from the operating point, through kit buffers
venable en_src 0 {vdd}
renable en_src en_in 1k
xbufb bias_on en_in vdd 0 sg13g2_buf_2
xbufd drv_on en_in vdd 0 sg13g2_buf_2
vkick kick_src 0 0
rkick kick_src kick_in 1k
xbufk kick kick_in vdd 0 sg13g2_buf_2

vlow low_src 0 0
rlow low_src low_in 1k

* power level 1, slices a and b
xbufs3 slice_on3 low_in vdd 0 sg13g2_buf_2
xbufs2 slice_on2 low_in vdd 0 sg13g2_buf_2
xbufs1 slice_on1 en_in vdd 0 sg13g2_buf_2
xbufs0 slice_on0 en_in vdd 0 sg13g2_buf_2

* 50 ohm source with -4 dBm available, 50 ohm load
vsrc src 0 dc 0 sin(0 {vsig} {f0} 0.2n)
rsrc src rfin 50
rload rfout 0 50

* the drawn core and its passive networks, as pa_analog joins them, written out so that
* the driver's inner nodes can be probed on the core's extraction
xmatch rfin in gate drain rfout vdd_pa 0 pa_match
xcore in gate drain bias_on drv_on kick slice_on3 slice_on2 slice_on1 slice_on0 vdd 0 pa_core

.control
save v(rfout) v(drain) v(gate) v(xcore.gate_a) v(xcore.gate_b) v(xcore.gate_c) v(in) v(xcore.xdrv.x1) v(xcore.xdrv.x2) v(xcore.xdrv.x3)
+ v(xcore.xdrv.xa) v(xcore.xdrv.xb) v(xcore.xdrv.xc) v(xcore.xdrv.ya) v(xcore.xdrv.yb) v(xcore.xdrv.yc) v(xcore.vgb) i(vsup) i(vsuppa) v(vdd) v(vdd_pa)
tran 10p 150n 0 10p

* window: the last 20 carrier cycles, from 141.803 ns
linearize v(rfout) v(drain) v(gate) v(xcore.gate_a) v(xcore.gate_b) v(xcore.gate_c) v(in) v(xcore.xdrv.x1) v(xcore.xdrv.x2) v(xcore.xdrv.x3)
+ v(xcore.xdrv.xa) v(xcore.xdrv.xb) v(xcore.xdrv.xc) v(xcore.xdrv.ya) v(xcore.xdrv.yb) v(xcore.xdrv.yc) i(vsup) i(vsuppa) v(vdd) v(vdd_pa)
let t1 = 150n - 20/2.44e9
let t2 = 150n

* fundamental of the load voltage
let vcos = v(rfout)*cos(2*pi*2.44e9*time)
let vsin = v(rfout)*sin(2*pi*2.44e9*time)
meas tran qcos integ vcos from=141.803n to=150n
meas tran qsin integ vsin from=141.803n to=150n
let amplitude = 2*sqrt(qcos^2 + qsin^2)/(t2 - t1)
let pout_w = amplitude^2/(2*50)
let pout_dbm = 10*log10(pout_w/1e-3)
let gain_db = pout_dbm + 4

* second and third harmonic of the load voltage over the same window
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

* supply power over the same window
let ppa = -v(vdd_pa)*i(vsuppa)
let pcore = -v(vdd)*i(vsup)
meas tran ppa_w avg ppa from=141.803n to=150n
meas tran pcore_w avg pcore from=141.803n to=150n
let de_pct = 100*pout_w/ppa_w
let pdc_mw = 1e3*(ppa_w + pcore_w)

* stress: thick-oxide output device rated 3.3 V, thin-oxide devices 1.65 V
* ngspice max() takes one vector, so pairs use (a + b + |a - b|)/2
meas tran drain_max max v(drain) from=141.803n to=150n
let stress_hv = drain_max/3.3

* every slice's gate against the drain and against vss, an off slice's gate sits near 0 V
foreach node v(gate) v(xcore.gate_a) v(xcore.gate_b) v(xcore.gate_c)
  let vdg = v(drain) - $node
  let vgs = abs($node)
  let hv_span = (vdg + vgs + abs(vdg - vgs))/2
  meas tran hv_max max hv_span from=141.803n to=150n
  let stress_hv = (stress_hv + hv_max/3.3 + abs(stress_hv - hv_max/3.3))/2
end
meas tran gate_max max v(gate) from=141.803n to=150n
meas tran gate_min min v(gate) from=141.803n to=150n

* every thin-oxide node of the driver against both rails
let lv_span = 0*time
foreach node v(in) v(xcore.xdrv.x1) v(xcore.xdrv.x2) v(xcore.xdrv.x3) v(xcore.xdrv.xa) v(xcore.xdrv.xb) v(xcore.xdrv.xc) v(xcore.xdrv.ya) v(xcore.xdrv.yb) v(xcore.xdrv.yc)
  let above = $node
  let below = v(vdd) - $node
  let lv_span = (lv_span + above + abs(lv_span - above))/2
  let lv_span = (lv_span + below + abs(lv_span - below))/2
end
meas tran lv_max max lv_span from=141.803n to=150n
let stress_lv = lv_max/1.65
let stress_ratio = (stress_hv + stress_lv + abs(stress_hv - stress_lv))/2

print pout_dbm gain_db de_pct pdc_mw stress_ratio
print h2_dbc h3_dbc
print drain_max gate_max gate_min stress_hv stress_lv
.endc
.end
