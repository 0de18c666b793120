.subckt ginger_burst rfin rfout en pwr1 pwr0 clk rst_n ready vdd vdd_pa vss
xctrl clk rst_n en pwr1 pwr0 bias_on drv_on kick ready slice_on3 slice_on2 slice_on1 slice_on0 vdd vss pa_ctrl
xanalog rfin rfout bias_on drv_on kick slice_on3 slice_on2 slice_on1 slice_on0 vdd vdd_pa vss pa_analog

* control wiring, estimated
xw1 bias_on vss cparasitic c=20f
xw2 drv_on vss cparasitic c=20f
xw3 kick vss cparasitic c=20f
xw4 slice_on3 vss cparasitic c=20f
xw5 slice_on2 vss cparasitic c=20f
xw6 slice_on1 vss cparasitic c=20f
xw7 slice_on0 vss cparasitic c=20f
.ends
