servo step case, the load step lines of the start-up bench as signoff writes them, header cut to its corner lines
.option seed=1 method=gear reltol=1e-4
.temp 27
.param vdd=1.2
.param vdd_pa=1.2
.include cells.spice
vblk_c blk_c 0 {vdd}
vpa_c pa_c 0 {vdd_pa}
von_c on_src_c 0 {vdd}
ron_c on_src_c on_in_c 1k
rkick_c 0 kick_in_c 1k
xbon_c on_c on_in_c blk_c 0 sg13g2_buf_2
xbdrv_c drv_c on_in_c blk_c 0 sg13g2_buf_2
xbkick_c kick_c kick_in_c blk_c 0 sg13g2_buf_2
xcore_c in_c gate_c drain_c on_c drv_c kick_c blk_c 0 pa_core
xmatch_c rfin_c in_c gate_c drain_c rfout_c pa_c 0 pa_match
rsrc_c rfin_c 0 50
rload_c rfout_c 0 50
vstep_c step_c 0 pulse(1.05 1.45 300n 1n 1n 10u 20u)
rstep_c step_c gate_c 100k
vstep_d step_d 0 pulse(1.05 1.45 450n 1n 1n 10u 20u)
rstep_d step_d gate_d 100k
.control
save v(xcore_c.vgb) v(xcore_d.vgb)
tran 0.1n 1.6u 0 0.2n
meas tran vgb_c0 avg v(xcore_c.vgb) from=250n to=299n
meas tran vgb_c1 avg v(xcore_c.vgb) from=1.5u to=1.6u
let dev_c = abs(v(xcore_c.vgb) - vgb_c0)
meas tran peak_c max dev_c from=300n to=1.6u
let band_c = abs(v(xcore_c.vgb) - vgb_c1) - 0.1*peak_c
meas tran t_settle_c when band_c=0 cross=last
let step_peak_mv = peak_c * 1e3
let step_final_mv = (vgb_c1 - vgb_c0) * 1e3
let step_settle_ns = (t_settle_c - 300n) * 1e9
print step_peak_mv step_final_mv step_settle_ns
.endc
.end
