/* Yosys-style netlist with vector ports, one of them ascending */
module decoder(sel, en, pair, hot);
  input [1:0] sel;
  wire [1:0] sel;
  input en;
  input [0:1] pair;
  output [2:0] hot;
  wire [2:0] hot;
  wire both;

  sg13g2_and3_1 _1_ (.A(sel[0]), .B(sel[1]), .C(en), .X(hot[2]));
  sg13g2_and2_1 _2_ (.A(sel[1]), .B(pair[0]), .X(hot[1]));
  sg13g2_and2_1 _3_ (.A(sel[0]), .B(pair[1]), .X(both));
  sg13g2_inv_1 _4_ (.A(both), .Y(hot[0]));
endmodule
