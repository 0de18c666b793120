.subckt pa_ctrl clk rst_n en bias_on drv_on kick ready vdd vss
* input gates
xin_clk clk_gate clk vdd vss sg13g2_buf_1
xin_rst_n rst_n_gate rst_n vdd vss sg13g2_buf_1
xin_en en_gate en vdd vss sg13g2_buf_1

* rtl in icarus
aadc [clk_gate rst_n_gate en_gate] [clk_d rst_n_d en_d] pa_ctrl_adc
artl [clk_d rst_n_d en_d] [bias_on_d drv_on_d kick_d ready_d] pa_ctrl_rtl
adac [bias_on_d drv_on_d kick_d ready_d] [bias_on_a drv_on_a kick_a ready_a] pa_ctrl_dac

* output buffers, as in the synthesised netlist
xout_bias_on bias_on bias_on_a vdd vss sg13g2_buf_4
xout_drv_on drv_on drv_on_a vdd vss sg13g2_buf_4
xout_kick kick kick_a vdd vss sg13g2_buf_4
xout_ready ready ready_a vdd vss sg13g2_buf_2

* one threshold for both levels, so a slow edge never reads as x
.model pa_ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model pa_ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* the port order of the d_cosim vectors is the port order of module pa_ctrl
.model pa_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/pa_ctrl/pa_ctrl.vvp"] delay=100p
.ends pa_ctrl
