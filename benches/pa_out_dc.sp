pa_out saturation current of the main slice at the peak gate voltage, drain at the supply

* 1.48 V is the gate peak of the rf bench at ss_hot, the lowest of the corners
.param vgate_peak=1.48 vrep=0.5

vdrain drain 0 {vdd}
vsig gate_src 0 {vgate_peak}
rsig gate_src gate 50
* vgb at the gate level, so Rb carries no current and the gate sees the full peak
vbias vgb 0 {vgate_peak}
vrepl rep 0 {vrep}
vkick kick_rep 0 {vrep}

* vgb_m from vgb through a kit resistor in place of pa_driver's bias switch. The gate draws
* no dc current, so the resistor's value does not move the figure
xrswitch vgb vgb_m 0 rppd w=1u l=3.6u

* auxiliary slices off and the hold device off, every control held at 0 V through 50 ohm
vlow low 0 0
rgate_a low gate_a 50
rgate_b low gate_b 50
rgate_c low gate_c 50
rvgb_a low vgb_a 50
rvgb_b low vgb_b 50
rvgb_c low vgb_c 50
rmain_off low main_off 50

xdut drain gate gate_a gate_b gate_c main_off rep kick_rep vgb vgb_m vgb_a vgb_b vgb_c 0 pa_out

.control
set num_threads=1
op
let id_out_ma = -1e3*i(vdrain)
let id_rep_ua = -1e6*i(vrepl)
let id_kick_ua = -1e6*i(vkick)
let kick_ratio = id_kick_ua/id_rep_ua
let gate_v = v(gate)
print id_out_ma id_rep_ua id_kick_ua kick_ratio gate_v
.endc
.end
