pa_core quiescent drain current, enabled with no rf

vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}
vlog dig 0 {vdd}

* bias_on and drv_on rise through kit buffers as the sequencer drives them, kick held low,
* the main slice enabled with drv_on as at power level 3
von on_src 0 pulse(0 {vdd} 50n 200p 200p 10u 20u)
ron on_src on_in 1k
rdrv on_src drv_in 1k
rkick 0 kick_in 1k
xbon bias_on on_in dig 0 sg13g2_buf_2
xbdrv drv_on drv_in dig 0 sg13g2_buf_2
xbkick kick kick_in dig 0 sg13g2_buf_2

xcore in gate drain bias_on drv_on kick drv_on 0 0 0 vdd 0 pa_core

* ports loaded as pa_match loads them
xcblk rf in cap_cmim w=40u l=40u
rsrc rf 0 50
lg gate ng1 2.0n
rg ng1 nblk 2.56
xcblk_gate nblk 0 cap_cmim w=82u l=82u
lch vdd_pa nch 4.6n
rch nch drain 5.88

.control
set num_threads=1
save i(vsuppa) v(xcore.vgb)
tran 0.5n 1u
meas tran ipa avg i(vsuppa) from=900n to=1u
meas tran vgb_end avg v(xcore.vgb) from=900n to=1u
let iq_ma = -1e3*ipa
let vgb_v = vgb_end
print iq_ma vgb_v
.endc
.end
