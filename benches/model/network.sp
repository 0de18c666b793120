ginger-burst drain load and network loss at the quiescent point
* 1 A into the drain: v(drain) is the drain impedance, v(rfout) gives the power into 50 ohm

.param f0=2.44e9

vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}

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

* the core enabled at its bias point with the rf input idle behind 50 ohm
rrfin rfin 0 50
xmatch rfin in gate drain rfout vdd_pa 0 pa_match
rload rfout 0 50
xcore in gate drain bias_on drv_on kick slice_on3 slice_on2 slice_on1 slice_on0 vdd 0 pa_core

* gate held at ac ground, about 96 pF, -j0.7 ohm at 2.44 GHz
* the idle driver is a linear amplifier whose output is far from the low impedance of its
* switching last stage, so with the gate free its gain turns the drain impedance active
xcgate gate 0 cap_cmim w=80u l=80u m=10
itest 0 drain dc 0 ac 1

.control
set num_threads=1
op
let iq = -i(vsuppa)
let vdrain_dc = v(drain)
let vsupply = v(vdd_pa)
print vsupply iq vdrain_dc

ac lin 3 2.44e9 7.32e9
let zr = real(v(drain))
let zi = imag(v(drain))
let pl = mag(v(rfout))^2/50
let zr = zr[0]
let zr_h2 = real(v(drain))[1]
let zr_h3 = real(v(drain))[2]
let zm_h2 = mag(v(drain))[1]
let zm_h3 = mag(v(drain))[2]
let zi = zi[0]
let pload = pl[0]
print zr zi pload zr_h2 zr_h3 zm_h2 zm_h3
.endc
.end
