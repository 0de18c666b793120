module pa_ctrl (bias_on,
    clk,
    en,
    ready);
 output bias_on;
 input clk;
 input en;
 output ready;

 wire net1;
 wire clknet_0_clk;
 wire \clock_gate.gated_clk ;

 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_1 input1 (.A(en),
    .X(net1));
 sg13g2_lgcp_1 \clock_gate.gate  (.GATE(net1),
    .CLK(clknet_0_clk),
    .GCLK(\clock_gate.gated_clk ));
 sg13g2_dfrbpq_1 \ready$_DFF_PN0_  (.RESET_B(net1),
    .D(net1),
    .Q(ready),
    .CLK(\clock_gate.gated_clk ));
 sg13g2_buf_1 output3 (.A(net1),
    .X(bias_on));
endmodule
