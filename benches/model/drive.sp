ginger-burst gate drive of the output stage, drain held at the supply
* pa_driver into the pa_out gate with the bias blocks, the output network left unloaded

.param f0=2.44e9 pav_dbm=-4
.param vsig={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}

* supplies
vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}
vdrain drain 0 {vdd_pa}

* control inputs through kit buffers, as in the rf bench
venable en_src 0 {vdd}
renable en_src en_in 1k
xbufb bias_on en_in vdd 0 sg13g2_buf_2
xbufd drv_on en_in vdd 0 sg13g2_buf_2
vkick kick_src 0 0
rkick kick_src kick_in 1k
xbufk kick kick_in vdd 0 sg13g2_buf_2

vlow low_src 0 0
rlow low_src low_in 1k

* power level 3, the main slice alone
xbufs3 slice_on3 en_in vdd 0 sg13g2_buf_2
xbufs2 slice_on2 low_in vdd 0 sg13g2_buf_2
xbufs1 slice_on1 low_in vdd 0 sg13g2_buf_2
xbufs0 slice_on0 low_in vdd 0 sg13g2_buf_2

* 50 ohm source with -4 dBm available
vsrc src 0 dc 0 sin(0 {vsig} {f0} 0.2n)
rsrc src rfin 50

* the input network of pa_match, its output side idle into 50 ohm
xmatch rfin in gate match_drain rfout vdd_pa 0 pa_match
vmatch match_drain 0 {vdd_pa}
rload rfout 0 50

xcore in gate drain bias_on drv_on kick slice_on3 slice_on2 slice_on1 slice_on0 vdd 0 pa_core

.control
set num_threads=1
op
let vgb_op = v(xcore.vgb)
let iq_op = -i(vdrain)
print vgb_op iq_op

save v(gate) v(xcore.vgb)
tran 10p 100n 0 10p
linearize v(gate) v(xcore.vgb)

* fundamental and mean of the gate over the last 20 carrier cycles
let gcos = v(gate)*cos(2*pi*2.44e9*time)
let gsin = v(gate)*sin(2*pi*2.44e9*time)
meas tran qcos integ gcos from=91.803n to=100n
meas tran qsin integ gsin from=91.803n to=100n
meas tran gate_dc avg v(gate) from=91.803n to=100n
meas tran gate_max max v(gate) from=91.803n to=100n
meas tran gate_min min v(gate) from=91.803n to=100n
meas tran vgb_rf avg v(xcore.vgb) from=91.803n to=100n
let gate_swing = 2*sqrt(qcos^2 + qsin^2)/(20/2.44e9)
print gate_swing gate_dc gate_max gate_min vgb_rf
.endc
.end
