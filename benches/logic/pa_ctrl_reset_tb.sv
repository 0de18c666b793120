`timescale 1ns / 1ps

module pa_ctrl_reset_tb;

  localparam realtime PERIOD = 31.25;
  localparam int INSTANCES = 9;
  localparam int OUTPUTS = 8;

  // instance i: en from en_state = i / 3 (low, high, rising during reset),
  // clk from clk_state = i % 3 (held low, held high, running), pwr = i % 4
  logic rst_n;
  logic en[INSTANCES];
  logic clk[INSTANCES];
  logic [1:0] pwr[INSTANCES];
  logic running_clk;
  logic [OUTPUTS-1:0] outputs[INSTANCES];
  bit seen_unknown[INSTANCES][OUTPUTS];
  bit checking;
  int unknown_outputs;

  for (genvar i = 0; i < INSTANCES; i++) begin : state
    pa_ctrl dut (
        .clk     (clk[i]),
        .rst_n   (rst_n),
        .en      (en[i]),
        .pwr     (pwr[i]),
        .bias_on (outputs[i][3]),
        .drv_on  (outputs[i][2]),
        .kick    (outputs[i][1]),
        .ready   (outputs[i][0]),
        .slice_on(outputs[i][7:4])
    );

    always @(running_clk) if (i % 3 == 2) clk[i] = running_clk;
  end

  function automatic string output_name(int bit_index);
    case (bit_index)
      7: return "slice_on[3]";
      6: return "slice_on[2]";
      5: return "slice_on[1]";
      4: return "slice_on[0]";
      3: return "bias_on";
      2: return "drv_on";
      1: return "kick";
      default: return "ready";
    endcase
  endfunction

  function automatic string state_name(int i);
    string en_name;
    string clk_name;
    case (i / 3)
      0: en_name = "en low";
      1: en_name = "en high";
      default: en_name = "en rising during reset";
    endcase
    case (i % 3)
      0: clk_name = "clk held low";
      1: clk_name = "clk held high";
      default: clk_name = "clk running";
    endcase
    return {en_name, ", ", clk_name};
  endfunction

  // bits are tested one by one, not with $isunknown on a concatenation
  task automatic look(string when);
    for (int i = 0; i < INSTANCES; i++)
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) begin
        logic value = outputs[i][bit_index];
        if ((value === 1'bx || value === 1'bz) && !seen_unknown[i][bit_index]) begin
          seen_unknown[i][bit_index] = 1'b1;
          $display("%t  %s is %b %s (%s)", $realtime, output_name(bit_index), value, when,
                   state_name(i));
        end
      end
  endtask

  always @(running_clk) if (checking) #1.0 look("after reset");

  initial begin
    $timeformat(-9, 2, " ns", 12);

    // rst_n, en, pwr and clk start unknown and get their values after time zero
    #1.0;
    for (int i = 0; i < INSTANCES; i++) begin
      en[i] = (i / 3 == 1);
      pwr[i] = 2'(i % 4);
      if (i % 3 == 0) clk[i] = 1'b0;
      if (i % 3 == 1) clk[i] = 1'b1;
    end
    running_clk = 1'b0;
    fork
      forever #(PERIOD / 2) running_clk = ~running_clk;
    join_none

    #2.0 rst_n = 1'b0;
    #2.0 look("with rst_n low");
    checking = 1'b1;

    #(2 * PERIOD);
    for (int i = 6; i < INSTANCES; i++) en[i] = 1'b1;
    #(2 * PERIOD + 3.0);
    rst_n = 1'b1;

    #(8 * PERIOD);
    for (int i = 0; i < INSTANCES; i++) en[i] = 1'b0;
    #(2 * PERIOD);
    for (int i = 0; i < INSTANCES; i++) en[i] = 1'b1;
    #(8 * PERIOD);
    look("at the end");

    for (int i = 0; i < INSTANCES; i++)
      for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
        unknown_outputs += seen_unknown[i][bit_index];
    $display("%0d outputs of %0d instances were unknown after reset", unknown_outputs, INSTANCES);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
