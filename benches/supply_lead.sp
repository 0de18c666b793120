ginger-burst output power with a 1 nH supply lead on vdd_pa against an ideal supply
.include $ROOT/circuits/pa_analog.spice

.param f0=2.44e9 pav_dbm=-4
.param vsig={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}

* supplies, one amplifier on the ideal vdd_pa, one behind 1 nH and 0.2 ohm
vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}
llead vdd_pa lead1 1n
rlead lead1 vdd_pa_lead 0.2

* control inputs held on, through kit buffers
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

* one 50 ohm source with -4 dBm available for each amplifier, 50 ohm loads
vsrc src 0 dc 0 sin(0 {vsig} {f0} 0.2n)
rsrc_ideal src rfin_ideal 50
rsrc_lead src rfin_lead 50
rload_ideal out_ideal 0 50
rload_lead out_lead 0 50

xideal rfin_ideal out_ideal bias_on drv_on kick slice_on3 slice_on2 slice_on1 slice_on0 vdd vdd_pa 0 pa_analog
xlead rfin_lead out_lead bias_on drv_on kick slice_on3 slice_on2 slice_on1 slice_on0 vdd vdd_pa_lead 0 pa_analog

.control
save v(out_ideal) v(out_lead)
tran 10p 150n 0 10p
linearize v(out_ideal) v(out_lead)

* fundamental of each load voltage over the last 20 carrier cycles
let window = 20/2.44e9
let vcos = v(out_ideal)*cos(2*pi*2.44e9*time)
let vsin = v(out_ideal)*sin(2*pi*2.44e9*time)
meas tran qcos_ideal integ vcos from=141.803n to=150n
meas tran qsin_ideal integ vsin from=141.803n to=150n
let vcos = v(out_lead)*cos(2*pi*2.44e9*time)
let vsin = v(out_lead)*sin(2*pi*2.44e9*time)
meas tran qcos_lead integ vcos from=141.803n to=150n
meas tran qsin_lead integ vsin from=141.803n to=150n

let pout_ideal_dbm = 10*log10((2*sqrt(qcos_ideal^2 + qsin_ideal^2)/window)^2/(2*50)/1e-3)
let pout_lead_dbm = 10*log10((2*sqrt(qcos_lead^2 + qsin_lead^2)/window)^2/(2*50)/1e-3)
let shift_db = abs(pout_lead_dbm - pout_ideal_dbm)
print pout_ideal_dbm pout_lead_dbm shift_db
.endc
.end
