.subckt ginger_burst rfin rfout en clk rst_n ready vdd vdd_pa vss
xctrl clk rst_n en bias_on drv_on kick ready vdd vss pa_ctrl
xanalog rfin rfout bias_on drv_on kick vdd vdd_pa vss pa_analog

* control wiring, estimated
xw1 bias_on vss cparasitic c=20f
xw2 drv_on vss cparasitic c=20f
xw3 kick vss cparasitic c=20f
.ends
