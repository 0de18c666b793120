`timescale 1ns / 1ps

// reference model of the sequencer, written from its timing description
module pa_ctrl_model #(
    parameter int K = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_on,
    output logic drv_on,
    output logic kick,
    output logic ready
);

  logic released;
  int edges;

  assign bias_on  = en;
  assign drv_on   = en;
  assign released = en && rst_n;

  // the gate latch is transparent while clk is low, so a rising edge is passed
  // exactly when en was already high as clk rose
  always @(posedge clk)
    if (released === 1'b1 && edges < K + 3) edges <= edges + 1;

  // test en and rst_n here, not released, which may not have updated yet
  always @(en or rst_n)
    if (en !== 1'b1 || rst_n !== 1'b1) edges = 0;

  assign kick  = released && edges < K + 2;
  assign ready = released && edges >= K + 3;

endmodule
