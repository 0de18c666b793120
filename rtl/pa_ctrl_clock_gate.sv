`timescale 1ns / 1ps

module pa_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  // latch is transparent while clk is low, as in the kit cell
  logic enable_latched;

  always_latch
    if (!clk) enable_latched = enable;

  assign gated_clk = clk & enable_latched;
`endif

endmodule
