bias start-up from enable and from a supply ramp, and the vgb servo step response

* case a: supply steady, bias_on and kick rise at 200 ns, kick falls at 300 ns
vlog_a dig_a 0 {vdd}
vblk_a blk_a 0 {vdd}
vpa_a pa_a 0 {vdd_pa}
von_a on_src_a 0 pulse(0 {vdd} 200n 200p 200p 10u 20u)
vkick_a kick_src_a 0 pulse(0 {vdd} 200n 200p 200p 100n 20u)
ron_a on_src_a on_in_a 1k
rkick_a kick_src_a kick_in_a 1k
xbon_a on_a on_in_a dig_a 0 sg13g2_buf_2
xbkick_a kick_a kick_in_a dig_a 0 sg13g2_buf_2

xstart_a on_a nb_a pb_a vgb_a blk_a 0 pa_startup
xbias_a rep_bias_a krep_a vgb_a nb_a pb_a kick_a blk_a 0 pa_bias
vrep_a rep_bias_a rep_a 0
xout_a drain_a gate_a rep_a krep_a vgb_a 0 pa_out

* the gate loaded as built: the coupling capacitor to the driver's low-impedance output, and
* pa_match with the interstage inductor and its dc block, the choke and the output network
xcc1_a gate_a 0 cap_cmim w=40u l=40u
xcc2_a gate_a 0 cap_cmim w=40u l=40u
xcc3_a gate_a 0 cap_cmim w=40u l=40u
xmatch_a rfin_a in_a gate_a drain_a rfout_a pa_a 0 pa_match
rsrc_a rfin_a 0 50
rload_a rfout_a 0 50

* case b: 1 us supply ramp from 0 V with bias_on tied high and kick low
vsup_b sup_b 0 pwl(0 0 1u {vdd})
vpa_b pa_b 0 pwl(0 0 1u {vdd_pa})
ron_b sup_b on_in_b 1k
rkick_b 0 kick_in_b 1k
xbon_b on_b on_in_b sup_b 0 sg13g2_buf_2
xbkick_b kick_b kick_in_b sup_b 0 sg13g2_buf_2

xstart_b on_b nb_b pb_b vgb_b sup_b 0 pa_startup
xbias_b rep_b krep_b vgb_b nb_b pb_b kick_b sup_b 0 pa_bias
xout_b drain_b gate_b rep_b krep_b vgb_b 0 pa_out

xcc1_b gate_b 0 cap_cmim w=40u l=40u
xcc2_b gate_b 0 cap_cmim w=40u l=40u
xcc3_b gate_b 0 cap_cmim w=40u l=40u
xmatch_b rfin_b in_b gate_b drain_b rfout_b pa_b 0 pa_match
rsrc_b rfin_b 0 50
rload_b rfout_b 0 50

* case c: enabled from the operating point with kick low, 4 uA step into rep at 300 ns
vblk_c blk_c 0 {vdd}
vpa_c pa_c 0 {vdd_pa}
von_c on_src_c 0 {vdd}
ron_c on_src_c on_in_c 1k
rkick_c 0 kick_in_c 1k
xbon_c on_c on_in_c blk_c 0 sg13g2_buf_2
xbkick_c kick_c kick_in_c blk_c 0 sg13g2_buf_2

xstart_c on_c nb_c pb_c vgb_c blk_c 0 pa_startup
xbias_c rep_c krep_c vgb_c nb_c pb_c kick_c blk_c 0 pa_bias
xout_c drain_c gate_c rep_c krep_c vgb_c 0 pa_out

xcc1_c gate_c 0 cap_cmim w=40u l=40u
xcc2_c gate_c 0 cap_cmim w=40u l=40u
xcc3_c gate_c 0 cap_cmim w=40u l=40u
xmatch_c rfin_c in_c gate_c drain_c rfout_c pa_c 0 pa_match
rsrc_c rfin_c 0 50
rload_c rfout_c 0 50
vstep_c step_c 0 pulse(0.5 0.9 300n 1n 1n 10u 20u)
rstep_c step_c rep_c 100k

* case d: as case c with kick held high, so the kick replica is in the loop
rkick_d on_src_c kick_in_d 1k
xbkick_d kick_d kick_in_d blk_c 0 sg13g2_buf_2

xstart_d on_c nb_d pb_d vgb_d blk_c 0 pa_startup
xbias_d rep_d krep_d vgb_d nb_d pb_d kick_d blk_c 0 pa_bias
xout_d drain_d gate_d rep_d krep_d vgb_d 0 pa_out

xcc1_d gate_d 0 cap_cmim w=40u l=40u
xcc2_d gate_d 0 cap_cmim w=40u l=40u
xcc3_d gate_d 0 cap_cmim w=40u l=40u
xmatch_d rfin_d in_d gate_d drain_d rfout_d pa_c 0 pa_match
rsrc_d rfin_d 0 50
rload_d rfout_d 0 50
vstep_d step_d 0 pulse(0.5 0.9 300n 1n 1n 10u 20u)
rstep_d step_d rep_d 100k

.control
save v(blk_a) v(on_a) v(vgb_a) v(xbias_a.nr) v(xbias_b.nr) i(vblk_a) i(vrep_a) i(vpa_a) v(vgb_c) v(vgb_d)
tran 0.1n 1.6u 0 0.2n

* reference current is read as the voltage across its resistor
let nr_a_final = v(xbias_a.nr)[length(time) - 1]
let nr_b_final = v(xbias_b.nr)[length(time) - 1]
let vgb_final = v(vgb_a)[length(time) - 1]

* time origin a: bias_on at the block crosses half supply
let half_a = v(blk_a)[0]/2
meas tran t_edge when v(on_a)=$&half_a rise=1
meas tran t_ref_a when v(xbias_a.nr)=$&nr_a_final*0.9 rise=last
* time origin b: end of the supply ramp
meas tran t_ref_b when v(xbias_b.nr)=$&nr_b_final*0.9 rise=last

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

let vgb_error = abs(v(vgb_a) / vgb_final - 1)
meas tran t_vgb when vgb_error=0.02 cross=last
let vgb_settle_ns = (t_vgb - t_edge) * 1e9

meas tran i_rep avg i(vrep_a) from=1.5u to=1.6u
meas tran i_out avg i(vpa_a) from=1.5u to=1.6u
meas tran i_bias avg i(vblk_a) from=1.5u to=1.6u
meas tran i_pd avg i(vblk_a) from=100n to=190n
meas tran i_pd_out avg i(vpa_a) from=100n to=190n
let iq_rep_ua = i_rep * 1e6
let iq_out_ma = -i_out * 1e3
let ibias_ua = -i_bias * 1e6
let ipd_ua = -(i_pd + i_pd_out) * 1e6
let vgb_v = vgb_final
let headroom_mv = (v(blk_a)[0] - vgb_final) * 1e3

* servo step: the response rises to a peak and settles, so overshoot is measured above the final value
meas tran vgb_c0 avg v(vgb_c) from=250n to=299n
meas tran vgb_c1 avg v(vgb_c) from=1.5u to=1.6u
meas tran vgb_c_peak max v(vgb_c) from=300n to=1.6u
meas tran vgb_d0 avg v(vgb_d) from=250n to=299n
meas tran vgb_d1 avg v(vgb_d) from=1.5u to=1.6u
meas tran vgb_d_peak max v(vgb_d) from=300n to=1.6u
let op_error_pct = 100 * abs(vgb_c0 / vgb_final - 1)
let step_mv = (vgb_c1 - vgb_c0) * 1e3
let overshoot_pct = 100 * (vgb_c_peak - vgb_c1) / (vgb_c1 - vgb_c0)
let step_kick_mv = (vgb_d1 - vgb_d0) * 1e3
let overshoot_kick_pct = 100 * (vgb_d_peak - vgb_d1) / (vgb_d1 - vgb_d0)

print start_ns start_edge_ns start_ramp_ns vgb_settle_ns iq_rep_ua iq_out_ma vgb_v headroom_mv ibias_ua ipd_ua
print op_error_pct step_mv overshoot_pct step_kick_mv overshoot_kick_pct
.endc
.end
