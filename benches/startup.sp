bias start-up from enable and from a supply ramp, and the vgb servo after a load step
* each case is the drawn core at power level 3 with pa_match on its in, gate and drain ports, rfin and rfout on
* 50 ohm, so the servo drives rb into cc, the interstage block and the gate as in the amplifier

* case a: supply steady, bias_on, drv_on and kick rise at 200 ns, kick falls at 300 ns
vlog_a dig_a 0 {vdd}
vblk_a blk_a 0 {vdd}
vpa_a pa_a 0 {vdd_pa}
von_a on_src_a 0 pulse(0 {vdd} 200n 200p 200p 10u 20u)
vkick_a kick_src_a 0 pulse(0 {vdd} 200n 200p 200p 100n 20u)
ron_a on_src_a on_in_a 1k
rdrv_a on_src_a drv_in_a 1k
rkick_a kick_src_a kick_in_a 1k
xbon_a on_a on_in_a dig_a 0 sg13g2_buf_2
xbdrv_a drv_a drv_in_a dig_a 0 sg13g2_buf_2
xbkick_a kick_a kick_in_a dig_a 0 sg13g2_buf_2

xcore_a in_a gate_a drain_a on_a drv_a kick_a drv_a 0 0 0 blk_a 0 pa_core
xmatch_a rfin_a in_a gate_a drain_a rfout_a pa_a 0 pa_match
rsrc_a rfin_a 0 50
rload_a rfout_a 0 50

* case b: 1 us supply ramp from 0 V with bias_on and drv_on tied high and kick low
vsup_b sup_b 0 pwl(0 0 1u {vdd})
vpa_b pa_b 0 pwl(0 0 1u {vdd_pa})
ron_b sup_b on_in_b 1k
rkick_b 0 kick_in_b 1k
xbon_b on_b on_in_b sup_b 0 sg13g2_buf_2
xbdrv_b drv_b on_in_b sup_b 0 sg13g2_buf_2
xbkick_b kick_b kick_in_b sup_b 0 sg13g2_buf_2

xcore_b in_b gate_b drain_b on_b drv_b kick_b drv_b 0 0 0 sup_b 0 pa_core
xmatch_b rfin_b in_b gate_b drain_b rfout_b pa_b 0 pa_match
rsrc_b rfin_b 0 50
rload_b rfout_b 0 50

* case c: enabled from the operating point with kick low, a load step of about 4 uA into
* the gate port at 300 ns, which flows through rb into vgb
vblk_c blk_c 0 {vdd}
vpa_c pa_c 0 {vdd_pa}
von_c on_src_c 0 {vdd}
ron_c on_src_c on_in_c 1k
rkick_c 0 kick_in_c 1k
xbon_c on_c on_in_c blk_c 0 sg13g2_buf_2
xbdrv_c drv_c on_in_c blk_c 0 sg13g2_buf_2
xbkick_c kick_c kick_in_c blk_c 0 sg13g2_buf_2

xcore_c in_c gate_c drain_c on_c drv_c kick_c drv_c 0 0 0 blk_c 0 pa_core
xmatch_c rfin_c in_c gate_c drain_c rfout_c pa_c 0 pa_match
rsrc_c rfin_c 0 50
rload_c rfout_c 0 50
vstep_c step_c 0 pulse(1.05 1.45 300n 1n 1n 10u 20u)
rstep_c step_c gate_c 100k

* case d: as case c with kick held high, so the kick replica is in the loop
rkick_d on_src_c kick_in_d 1k
xbkick_d kick_d kick_in_d blk_c 0 sg13g2_buf_2

xcore_d in_d gate_d drain_d on_c drv_c kick_d drv_c 0 0 0 blk_c 0 pa_core
xmatch_d rfin_d in_d gate_d drain_d rfout_d pa_c 0 pa_match
rsrc_d rfin_d 0 50
rload_d rfout_d 0 50
vstep_d step_d 0 pulse(1.05 1.45 300n 1n 1n 10u 20u)
rstep_d step_d gate_d 100k

.control
save v(blk_a) v(on_a) v(xcore_a.vgb) v(xcore_a.xbias.nr) v(xcore_b.xbias.nr) i(vblk_a) i(vpa_a) v(xcore_c.vgb) v(xcore_d.vgb)
tran 0.1n 1.6u 0 0.2n

* reference current is read as the voltage across its resistor
let nr_a_final = v(xcore_a.xbias.nr)[length(time) - 1]
let nr_b_final = v(xcore_b.xbias.nr)[length(time) - 1]
let vgb_final = v(xcore_a.vgb)[length(time) - 1]

* time origin a: bias_on at the block crosses half supply
let half_a = v(blk_a)[0]/2
meas tran t_edge when v(on_a)=$&half_a rise=1
meas tran t_ref_a when v(xcore_a.xbias.nr)=$&nr_a_final*0.9 rise=last
* time origin b: end of the supply ramp
meas tran t_ref_b when v(xcore_b.xbias.nr)=$&nr_b_final*0.9 rise=last

let start_edge_ns = (t_ref_a - t_edge) * 1e9
let start_ramp_ns = (t_ref_b - 1u) * 1e9
if start_ramp_ns < 0
  let start_ramp_ns = 0
end
* a reference left in its zero-current state would pass the 90% test on noise
if nr_a_final < 0.1
  echo case a reference did not start
  let start_edge_ns = 1e4
end
if nr_b_final < 0.1
  echo case b reference did not start
  let start_ramp_ns = 1e4
end

let start_ns = start_edge_ns
if start_ramp_ns > start_ns
  let start_ns = start_ramp_ns
end

let vgb_error = abs(v(xcore_a.vgb) / vgb_final - 1)
meas tran t_vgb when vgb_error=0.02 cross=last
let vgb_settle_ns = (t_vgb - t_edge) * 1e9

* the core's vdd carries the driver, bias and start-up; vdd_pa only the output device
meas tran i_out avg i(vpa_a) from=1.5u to=1.6u
meas tran i_core avg i(vblk_a) from=1.5u to=1.6u
meas tran i_pd avg i(vblk_a) from=100n to=190n
meas tran i_pd_out avg i(vpa_a) from=100n to=190n
let iq_out_ma = -i_out * 1e3
let icore_ma = -i_core * 1e3
let ipd_ua = -(i_pd + i_pd_out) * 1e6
let vgb_v = vgb_final
let headroom_mv = (v(blk_a)[0] - vgb_final) * 1e3

* load step: vgb moves away and the servo brings it back, so the figures are the largest
* excursion and the last time vgb is more than 10% of it from its final value
meas tran vgb_c0 avg v(xcore_c.vgb) from=250n to=299n
meas tran vgb_c1 avg v(xcore_c.vgb) from=1.5u to=1.6u
let dev_c = abs(v(xcore_c.vgb) - vgb_c0)
meas tran peak_c max dev_c from=300n to=1.6u
let band_c = abs(v(xcore_c.vgb) - vgb_c1) - 0.1*peak_c
meas tran t_settle_c when band_c=0 cross=last
meas tran vgb_d0 avg v(xcore_d.vgb) from=250n to=299n
meas tran vgb_d1 avg v(xcore_d.vgb) from=1.5u to=1.6u
let dev_d = abs(v(xcore_d.vgb) - vgb_d0)
meas tran peak_d max dev_d from=300n to=1.6u
let band_d = abs(v(xcore_d.vgb) - vgb_d1) - 0.1*peak_d
meas tran t_settle_d when band_d=0 cross=last
let op_error_pct = 100 * abs(vgb_c0 / vgb_final - 1)
let step_peak_mv = peak_c * 1e3
let step_final_mv = (vgb_c1 - vgb_c0) * 1e3
let step_settle_ns = (t_settle_c - 300n) * 1e9
let kick_peak_mv = peak_d * 1e3
let kick_final_mv = (vgb_d1 - vgb_d0) * 1e3
let kick_settle_ns = (t_settle_d - 300n) * 1e9

print start_ns start_edge_ns start_ramp_ns vgb_settle_ns iq_out_ma icore_ma vgb_v headroom_mv ipd_ua
print op_error_pct step_peak_mv step_final_mv step_settle_ns kick_peak_mv kick_final_mv kick_settle_ns
.endc
.end
