ginger-burst output device, gate sweep at the supply and at a 50 mV drain
* gate and vgb tied, so rb carries no current; the replicas sit on their own source
.param ron_drain=0.05

vsat dsat 0 {vdd_pa}
von don 0 {ron_drain}
vgate g 0 0
vrep rep 0 0.5                                      ; replica drains where the servo holds them; their current is not read

xsat dsat g rep rep g 0 pa_out
xon don g rep rep g 0 pa_out

.control
set num_threads=1
dc vgate 0 2.5 2m
let isat = -i(vsat)
let ion = -i(von)
wrdata device.txt isat ion
.endc
.end
