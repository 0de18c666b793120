ginger-burst output device, gate sweep at the supply and at a 50 mV drain
* the core in power-down, so the clamp holds vgb low and the replicas and the driver are off;
* the main gate port is swept directly and only the main slice conducts into the drain port.
* the hold device and the gate resistor load the gate source, not the drain
.param ron_drain=0.05

vsup vdd 0 {vdd}
vsat dsat 0 {vdd_pa}
von don 0 {ron_drain}
vgate g 0 0
voff off_src 0 0
roff off_src off 1k

* driver inputs idle behind 50 ohm
rin_sat in_sat 0 50
rin_on in_on 0 50

xsat in_sat g dsat off off off off off off off vdd 0 pa_core
xon in_on g don off off off off off off off vdd 0 pa_core

.control
set num_threads=1
dc vgate 0 2.5 2m
let isat = -i(vsat)
let ion = -i(von)
wrdata device.txt isat ion
.endc
.end
