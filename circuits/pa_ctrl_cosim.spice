.subckt pa_ctrl clk rst_n en pwr1 pwr0 bias_on drv_on kick ready slice_on3 slice_on2 slice_on1 slice_on0 vdd vss
* input gates
xin_clk clk_gate clk vdd vss sg13g2_buf_1
xin_rst_n rst_n_gate rst_n vdd vss sg13g2_buf_1
xin_en en_gate en vdd vss sg13g2_buf_1
xin_pwr1 pwr1_gate pwr1 vdd vss sg13g2_buf_1
xin_pwr0 pwr0_gate pwr0 vdd vss sg13g2_buf_1

* rtl in icarus
aadc [clk_gate rst_n_gate en_gate pwr1_gate pwr0_gate] [clk_d rst_n_d en_d pwr1_d pwr0_d] pa_ctrl_adc
artl [clk_d rst_n_d en_d pwr1_d pwr0_d]
+ [bias_on_d drv_on_d kick_d ready_d slice_on3_d slice_on2_d slice_on1_d slice_on0_d] pa_ctrl_rtl
adac [bias_on_d drv_on_d kick_d ready_d slice_on3_d slice_on2_d slice_on1_d slice_on0_d]
+ [bias_on_a drv_on_a kick_a ready_a slice_on3_a slice_on2_a slice_on1_a slice_on0_a] pa_ctrl_dac

* output buffers, as in the synthesised netlist
xout_bias_on bias_on bias_on_a vdd vss sg13g2_buf_4
xout_drv_on drv_on drv_on_a vdd vss sg13g2_buf_4
xout_kick kick kick_a vdd vss sg13g2_buf_4
xout_ready ready ready_a vdd vss sg13g2_buf_2
xout_slice_on3 slice_on3 slice_on3_a vdd vss sg13g2_buf_4
xout_slice_on2 slice_on2 slice_on2_a vdd vss sg13g2_buf_4
xout_slice_on1 slice_on1 slice_on1_a vdd vss sg13g2_buf_4
xout_slice_on0 slice_on0 slice_on0_a vdd vss sg13g2_buf_4

* one threshold for both levels, so a slow edge never reads as x
.model pa_ctrl_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)
.model pa_ctrl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

* the port order of the d_cosim vectors is the port order of module pa_ctrl, and a vector
* port takes its bits from the left index to the right (pwr[1] before pwr[0])
.model pa_ctrl_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/pa_ctrl/pa_ctrl.vvp"] delay=100p
.ends pa_ctrl
