/* the known netlist with the comma after .D missing */
module toggle(clk, rst_n, d, q, d_copy);
  input clk;
  wire clk;
  input rst_n;
  input d;
  output q;
  wire q;
  output d_copy;
  wire [1:0] stage;
  wire \inner.n ;

  // inverter into the flop
  sg13g2_inv_1 _1_ (
    .A(d),
    .Y(\inner.n )
  );
  sg13g2_dfrbpq_1 first (
    .CLK(clk),
    .D(\inner.n ) .Q(stage[0]),
    .RESET_B(rst_n)
  );
  sg13g2_nand2_1 \gate.x  (.A(stage[0]), .B(rst_n), .Y(stage[1]));
  assign q = stage[1];
  assign d_copy = d;
endmodule
