ginger-burst power-down current with the clock running and the sequencer at transistor level
.include $ROOT/build/pa_ctrl/pa_ctrl.spice
.include $ROOT/circuits/pa_analog.spice
.include $ROOT/circuits/ginger_burst.spice

* supplies
vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}

* 32 MHz reference keeps running
vclk clk_src 0 pulse(0 {vdd} 9.9n 200p 200p 15.425n 31.25n)
rclk clk_src clk 100

* reset released, en held low
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_n 1k
ven en_src 0 0
ren en_src en 1k

* power level 3 requested, so the level latch is open on a high input
vpwr pwr_src 0 {vdd}
rpwr1 pwr_src pwr1 1k
rpwr0 pwr_src pwr0 1k

* rf input idle behind 50 ohm, 50 ohm load
vsrc src 0 0
rsrc src rfin 50
rload rfout 0 50

xamp rfin rfout en pwr1 pwr0 clk rst_n ready vdd vdd_pa 0 ginger_burst
xready ready 0 cparasitic c=20f

.control
save i(vsup) i(vsuppa)
tran 20p 500n

* mean of both supplies over the last eight clock periods
let isum = -(i(vsup) + i(vsuppa))
meas tran isum_mean avg isum from=250n to=500n
let idd_ua = isum_mean*1e6
print idd_ua
.endc
.end
