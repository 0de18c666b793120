pa_out saturation current at the peak gate voltage, drain at the supply

* 1.48 V is the gate peak of the rf bench at ss_hot, the lowest of the corners
.param vgate_peak=1.48 vrep=0.5

vdrain drain 0 {vdd}
vsig gate_src 0 {vgate_peak}
rsig gate_src gate 50
* vgb at the gate level, so Rb carries no current and the gate sees the full peak
vbias vgb 0 {vgate_peak}
vrepl rep 0 {vrep}
vkick kick_rep 0 {vrep}

xdut drain gate rep kick_rep vgb 0 pa_out

.control
op
let id_out_ma = -1e3*i(vdrain)
let id_rep_ua = -1e6*i(vrepl)
let id_kick_ua = -1e6*i(vkick)
let kick_ratio = id_kick_ua/id_rep_ua
let gate_v = v(gate)
print id_out_ma id_rep_ua id_kick_ua kick_ratio gate_v
.endc
.end
