.subckt pa_core rfin rfout bias_on drv_on kick vdd vdd_pa vss

* rf path
xmatch rfin in gate drain rfout vdd_pa vss pa_match
xdrv in gate drv_on vdd vss pa_driver
xout drain gate rep kick_rep vgb vss pa_out

* bias
xbias rep kick_rep vgb nb pb kick vdd vss pa_bias
xstart bias_on nb pb vgb vdd vss pa_startup

* wire loads, estimated
xw1 in vss cparasitic c=20f
xw2 gate vss cparasitic c=40f
.ends
