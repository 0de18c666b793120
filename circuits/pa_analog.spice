.subckt pa_analog rfin rfout bias_on drv_on kick vdd vdd_pa vss
xmatch rfin in gate drain rfout vdd_pa vss pa_match
xcore in gate drain bias_on drv_on kick vdd vss pa_core
.ends
