.subckt pa_core in gate drain bias_on drv_on kick slice_on3 slice_on2 slice_on1 slice_on0 vdd vss

* rf path
xdrv in gate gate_a gate_b gate_c main_off drv_on slice_on3 slice_on2 slice_on1 slice_on0 vgb vgb_m vgb_a vgb_b vgb_c vdd vss pa_driver
xout drain gate gate_a gate_b gate_c main_off rep kick_rep vgb vgb_m vgb_a vgb_b vgb_c vss pa_out

* bias
xbias rep kick_rep vgb nb pb kick vdd vss pa_bias
xstart bias_on nb pb vgb vdd vss pa_startup
.ends
