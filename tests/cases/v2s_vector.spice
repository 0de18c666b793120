* expected output of v2s_vector.v through verilog_to_spice.tcl and spice_wire_loads.py (sg13g2_buf_2, hot on sg13g2_buf_4, 2f loads)

.SUBCKT decoder sel1 sel0 en pair0 pair1 hot2 hot1 hot0 vdd vss
X0 hot1 hot1_core vdd vss sg13g2_buf_4
X1 hot2 hot2_core vdd vss sg13g2_buf_4
X2 hot0 hot0_core vdd vss sg13g2_buf_4
X3 hot0_core both vdd vss sg13g2_inv_1
X4 both sel0 pair1 vdd vss sg13g2_and2_1
X5 hot1_core sel1 pair0 vdd vss sg13g2_and2_1
X6 hot2_core sel0 sel1 en vdd vss sg13g2_and3_1

* estimated wire loads
xwire_both both vss cparasitic c=2f
xwire_hot0_core hot0_core vss cparasitic c=2f
xwire_hot1_core hot1_core vss cparasitic c=2f
xwire_hot2_core hot2_core vss cparasitic c=2f
xwire_sel0 sel0 vss cparasitic c=2f
xwire_sel1 sel1 vss cparasitic c=2f
.ENDS decoder

************************
* end of SPICE netlist *
************************

