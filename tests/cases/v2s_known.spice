* expected output of v2s_known.v through verilog_to_spice.tcl and spice_wire_loads.py (sg13g2_buf_2, q on sg13g2_buf_4, 2f loads)

.SUBCKT toggle clk rst_n d q d_copy vdd vss
X0 q stage_1 vdd vss sg13g2_buf_4
X1 d_copy d vdd vss sg13g2_buf_2
X2 stage_1 stage_0 rst_n vdd vss sg13g2_nand2_1
X3 stage_0 clk inner_n rst_n vdd vss sg13g2_dfrbpq_1
X4 inner_n d vdd vss sg13g2_inv_1

* estimated wire loads
xwire_d d vss cparasitic c=2f
xwire_inner_n inner_n vss cparasitic c=2f
xwire_rst_n rst_n vss cparasitic c=2f
xwire_stage_0 stage_0 vss cparasitic c=2f
xwire_stage_1 stage_1 vss cparasitic c=2f
.ENDS toggle

************************
* end of SPICE netlist *
************************

