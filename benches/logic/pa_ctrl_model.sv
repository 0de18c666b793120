`timescale 1ns / 1ps

// reference model of the sequencer, written from its timing description
module pa_ctrl_model #(
    parameter int K = 2
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic [1:0] pwr,
    output logic bias_on,
    output logic drv_on,
    output logic kick,
    output logic ready,
    output logic [3:0] slice_on
);

  logic released;
  int edges;
  logic [1:0] burst_level;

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

  // a burst keeps the level that pwr had as en rose, and a reset starts the burst again with
  // the level that pwr has while rst_n is low
  always @(posedge en) burst_level = pwr;

  always @(pwr or rst_n)
    if (rst_n === 1'b0) burst_level = pwr;

  // level 3 is the main slice alone, and a lower level n takes the first n + 1 auxiliary
  // slices, in the order a, b, c
  function automatic logic [3:0] slices(logic [1:0] level);
    if (level == 2'd3) return 4'b1000;
    return 4'((1 << (level + 1)) - 1);
  endfunction

  assign slice_on = en ? slices(burst_level) : 4'b0000;

endmodule
