`timescale 1ns / 1ps

module logic_model_levels_tb;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic [1:0] pwr;
  logic bias_on;
  logic drv_on;
  logic kick;
  logic ready;
  logic [3:0] slice_on;

  pa_ctrl_model model (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en),
      .pwr     (pwr),
      .bias_on (bias_on),
      .drv_on  (drv_on),
      .kick    (kick),
      .ready   (ready),
      .slice_on(slice_on)
  );

  initial begin
    en = 1'b0;
    pwr = 2'd3;
    rst_n = 1'b0;
    #5 rst_n = 1'b1;

    // each level
    for (int level = 3; level >= 0; level--) begin
      pwr = 2'(level);
      #10 en = 1'b1;
      #10 $display("level_%0d = %0d", level, slice_on);
      en = 1'b0;
      #1 $display("off_%0d = %0d", level, slice_on);
    end

    // a change during a burst waits for the next one
    pwr = 2'd1;
    #10 en = 1'b1;
    #5 pwr = 2'd3;
    #5 $display("held = %0d", slice_on);
    en = 1'b0;
    #10 en = 1'b1;
    #5 $display("next = %0d", slice_on);

    // a reset loads pwr
    pwr = 2'd0;
    #5 rst_n = 1'b0;
    #5 $display("reset = %0d", slice_on);
    rst_n = 1'b1;
    pwr = 2'd2;
    #5 $display("after_reset = %0d", slice_on);
    $finish;
  end

endmodule
