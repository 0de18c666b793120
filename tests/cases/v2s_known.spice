* generated from v2s_known.v
.subckt toggle clk rst_n d q d_copy vdd vss
x_1_ inner_n d vdd vss sg13g2_inv_1
xfirst stage_0 clk inner_n rst_n vdd vss sg13g2_dfrbpq_1
xgate_x q_core stage_0 rst_n vdd vss sg13g2_nand2_1

* output buffers
xout_q q q_core vdd vss sg13g2_buf_4
xout_d_copy d_copy d vdd vss sg13g2_buf_2

* estimated wire loads
xwire_d d vss cparasitic c=2f
xwire_inner_n inner_n vss cparasitic c=2f
xwire_q_core q_core vss cparasitic c=2f
xwire_rst_n rst_n vss cparasitic c=2f
xwire_stage_0 stage_0 vss cparasitic c=2f
.ends toggle
