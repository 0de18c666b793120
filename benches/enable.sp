ginger-burst enable from power-down, two bursts, en before and after a clock edge
.include $ROOT/circuits/pa_ctrl_cosim.spice
.include $ROOT/circuits/pa_analog.spice
.include $ROOT/circuits/ginger_burst.spice

.param f0=2.44e9 pav_dbm=-4
.param vsig={2*sqrt(2*50*1e-3*10**(pav_dbm/10))}

* supplies
vsup vdd 0 {vdd}
vsuppa vdd_pa 0 {vdd_pa}

* 32 MHz reference, rising edges at 10 ns + k 31.25 ns
vclk clk_src 0 pulse(0 {vdd} 9.9n 200p 200p 15.425n 31.25n)
rclk clk_src clk 100

* reset released before the first burst
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_n 1k

* en: burst 1 rises 0.5 ns before the edge at 72.5 ns, burst 2 rises 0.5 ns after the edge at 478.75 ns
ven en_src 0 pwl(0 0 71.9n 0 72.1n {vdd} 379.15n {vdd} 379.35n 0 479.15n 0 479.35n {vdd} 779.15n {vdd} 779.35n 0)
ren en_src en 1k

* power level 3
vpwr1 pwr1_src 0 {vdd}
vpwr0 pwr0_src 0 {vdd}
rpwr1 pwr1_src pwr1 1k
rpwr0 pwr0_src pwr0 1k

* 50 ohm source with -4 dBm available, 50 ohm load
vsrc src 0 dc 0 sin(0 {vsig} {f0} 0)
rsrc src rfin 50
rload rfout 0 50

xamp rfin rfout en pwr1 pwr0 clk rst_n ready vdd vdd_pa 0 ginger_burst
xready ready 0 cparasitic c=20f

.control
save v(rfout) v(en)
tran 10p 780n 0 10p
linearize v(rfout) v(en)
wrdata enable.txt v(rfout) v(en)
.endc
.end
