module pa_ctrl (bias_on,
    clk,
    en,
    ready);
 output bias_on;
 input clk;
 input en;
 output ready;

 wire net1;
 wire \clock_gate.gated_clk ;

 sg13g2_buf_1 input1 (.A(en),
    .X(net1));
 sg13g2_lgcp_1 \clock_gate.gate  (.GATE(net1),
    .CLK(clk),
    .GCLK(\clock_gate.gated_clk ));
 sg13g2_dfrbpq_1 \ready$_DFF_PN0_  (.RESET_B(net1),
    .D(net1),
    .Q(ready),
    .CLK(\clock_gate.gated_clk ));
 sg13g2_buf_1 output3 (.A(net1),
    .X(bias_on));
endmodule
