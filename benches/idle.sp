ginger-burst enabled with the rf input idle, excited by the enable edge and a load current pulse
.include $ROOT/circuits/pa_analog.spice

* supplies
vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}

* enable edge at 2 ns, kick for the first 95 ns, as the sequencer gives them
venable en_src 0 pwl(0 0 2n 0 2.2n {vdd})
renable en_src en_in 1k
xbufb bias_on en_in vdd 0 sg13g2_buf_2
xbufd drv_on en_in vdd 0 sg13g2_buf_2
vkick kick_src 0 pwl(0 0 2n 0 2.2n {vdd} 97n {vdd} 97.2n 0)
rkick kick_src kick_in 1k
xbufk kick kick_in vdd 0 sg13g2_buf_2

vlow low_src 0 0
rlow low_src low_in 1k

* power level 3, the main slice alone
xbufs3 slice_on3 en_in vdd 0 sg13g2_buf_2
xbufs2 slice_on2 low_in vdd 0 sg13g2_buf_2
xbufs1 slice_on1 low_in vdd 0 sg13g2_buf_2
xbufs0 slice_on0 low_in vdd 0 sg13g2_buf_2

* idle input: source at 0 V behind 50 ohm
vsrc src 0 0
rsrc src rfin 50

* load, with a 2 mA, 200 ps current pulse at 150 ns to excite any output resonance
rload rfout 0 50
ikick 0 rfout pulse(0 2m 150n 50p 50p 100p 1)

xpa rfin rfout bias_on drv_on kick slice_on3 slice_on2 slice_on1 slice_on0 vdd vdd_pa 0 pa_analog

.control
save v(rfout)
tran 10p 300n 0 10p
linearize v(rfout)

* total ac power in the load over the last 100 ns, and its trend between the two halves
meas tran vmean avg v(rfout) from=200n to=300n
let vac = v(rfout) - vmean
let pinst = vac*vac/50
meas tran p_all avg pinst from=200n to=300n
meas tran p_early avg pinst from=200n to=250n
meas tran p_late avg pinst from=250n to=300n

* 1e-13 W (-100 dBm) keeps the ratio of two silent halves at 0 dB
let out_dbm = 10*log10(p_all/1e-3 + 1e-13)
let growth_db = 10*log10((p_late + 1e-13)/(p_early + 1e-13))
print out_dbm growth_db
.endc
.end
