.subckt pa_analog rfin rfout bias_on drv_on kick slice_on3 slice_on2 slice_on1 slice_on0 vdd vdd_pa vss
xmatch rfin in gate drain rfout vdd_pa vss pa_match
xcore in gate drain bias_on drv_on kick slice_on3 slice_on2 slice_on1 slice_on0 vdd vss pa_core
.ends
