`timescale 1ns / 1ps

module pa_ctrl #(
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

  localparam int COUNT_WIDTH = (K > 1) ? $clog2(K) : 1;

  if (K < 1) begin : bad_k
    $error("pa_ctrl: K must be at least 1");
  end

  logic gated_clk;
  logic clear_n;
  logic [1:0] sync;
  logic [COUNT_WIDTH-1:0] count;
  logic kick_done;
  logic [1:0] level;
  logic [3:0] slices;

  // unclocked paths
  assign bias_on = en;
  assign drv_on  = en;
  assign clear_n = en & rst_n;
  assign kick    = clear_n & ~kick_done;

  // power level latch
  // The latch is opened by the clear rather than by en alone, so a reset also loads pwr. Otherwise
  // a sequencer with en high since power-up would hold an undefined level.
  always_latch
    if (!clear_n) level <= pwr;

  // slice decode, bits 0 to 2 slices a to c, bit 3 main
  // The main slice runs alone at level 3, because the auxiliary gates are not resonated and run
  // far out of phase with it. An unknown level stays unknown, so that the reset test can see it.
  always_comb
    case (level)
      2'd3:    slices = 4'b1000;
      2'd2:    slices = 4'b0111;
      2'd1:    slices = 4'b0011;
      2'd0:    slices = 4'b0001;
      default: slices = 'x;
    endcase

  assign slice_on = {4{en}} & slices;

  // en opens the gate before it reaches the synchroniser, so the first
  // clock edge after en is already passed to the flops
  pa_ctrl_clock_gate clock_gate (
      .clk      (clk),
      .enable   (en),
      .gated_clk(gated_clk)
  );

  // synchroniser, kick counter and ready
  always_ff @(posedge gated_clk or negedge clear_n)
    if (!clear_n) begin
      sync      <= '0;
      count     <= '0;
      kick_done <= 1'b0;
      ready     <= 1'b0;
    end else begin
      sync <= {sync[0], en};

      if (sync[1] && !kick_done) begin
        if (count == COUNT_WIDTH'(K - 1)) kick_done <= 1'b1;
        else count <= count + 1'b1;
      end

      ready <= kick_done;
    end

endmodule
