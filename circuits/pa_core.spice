.subckt pa_core in gate drain bias_on drv_on kick vdd vss

* rf path
xdrv in gate drv_on vdd vss pa_driver
xout drain gate rep kick_rep vgb vss pa_out

* bias
xbias rep kick_rep vgb nb pb kick vdd vss pa_bias
xstart bias_on nb pb vgb vdd vss pa_startup
.ends
