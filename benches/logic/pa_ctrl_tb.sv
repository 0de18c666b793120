`timescale 1ns / 1ps

module pa_ctrl_tb;

  localparam realtime PERIOD = 31.25;
  localparam realtime HALF = PERIOD / 2;
  localparam realtime SETTLE = 0.5;
  localparam int SHOWN = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic en;
  logic [1:0] pwr;

  // bits 7 to 4 are slice_on, 3 to 0 bias_on, drv_on, kick and ready
  logic [7:0] dut_out[2];
  logic [7:0] model_out[2];

  string scenario = "start";
  int scenario_start;
  int scenarios;
  int failures;
  int mismatches;
  int checks;
  bit checking;

  realtime en_rise;
  realtime kick_fall[2];
  realtime ready_rise[2];

  always #(HALF) clk = ~clk;

  // one sequencer and one model for each K, instance i with K = i + 1
  for (genvar i = 0; i < 2; i++) begin : k
    pa_ctrl #(.K((i + 1))) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .pwr     (pwr),
        .bias_on (dut_out[i][3]),
        .drv_on  (dut_out[i][2]),
        .kick    (dut_out[i][1]),
        .ready   (dut_out[i][0]),
        .slice_on(dut_out[i][7:4])
    );

    pa_ctrl_model #(.K((i + 1))) model (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .pwr     (pwr),
        .bias_on (model_out[i][3]),
        .drv_on  (model_out[i][2]),
        .kick    (model_out[i][1]),
        .ready   (model_out[i][0]),
        .slice_on(model_out[i][7:4])
    );

    always @(negedge dut_out[i][1]) kick_fall[i] = $realtime;
    always @(posedge dut_out[i][0]) ready_rise[i] = $realtime;
  end

  // comparison
  function automatic void compare();
    if (!checking) return;
    checks++;
    for (int i = 0; i < 2; i++) begin
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (dut_out[i][bit_index] !== model_out[i][bit_index]) begin
          mismatches++;
          failures++;
          if (mismatches <= SHOWN)
            $display("%t  %s  K = %0d  %s: sequencer %b, model %b", $realtime, scenario, (i + 1),
                     output_name(bit_index), dut_out[i][bit_index], model_out[i][bit_index]);
        end
    end
  endfunction

  function automatic string output_name(int bit_index);
    case (bit_index)
      7: return "slice_on[3] (main)";
      6: return "slice_on[2] (c)";
      5: return "slice_on[1] (b)";
      4: return "slice_on[0] (a)";
      3: return "bias_on";
      2: return "drv_on";
      1: return "kick";
      default: return "ready";
    endcase
  endfunction

  // every input or output change is compared once both sides have settled
  always @(clk or rst_n or en or pwr or dut_out[0] or dut_out[1] or model_out[0] or model_out[1])
    fork
      begin
        #(SETTLE);
        compare();
      end
    join_none

  function automatic string glitch_place(int place);
    case (place)
      0: return "within the low phase";
      1: return "within the high phase";
      2: return "across a rising edge";
      default: return "across a falling edge";
    endcase
  endfunction

  // stimulus helpers
  // a scenario starts at the level given, or else at the next one from 3 down to 0 and round again
  task automatic begin_scenario(string name, int level = -1);
    end_scenario();
    scenario = name;
    scenario_start = failures;
    pwr = (level < 0) ? 2'(3 - scenarios % 4) : 2'(level);
    scenarios++;
    $display("%t  scenario: %s, pwr = %0d", $realtime, name, pwr);
  endtask

  task automatic end_scenario();
    if (scenario != "start" && failures > scenario_start)
      $display("%t  %s: %0d failures", $realtime, scenario, failures - scenario_start);
  endtask

  task automatic fail(string what);
    failures++;
    $display("%t  %s  FAIL %s", $realtime, scenario, what);
  endtask

  // wait for a rising edge, then a given time into the high phase
  task automatic after_rise(realtime delay);
    @(posedge clk);
    #(delay);
  endtask

  // wait for a falling edge, then a given time into the low phase
  task automatic after_fall(realtime delay);
    @(negedge clk);
    #(delay);
  endtask

  task automatic enable();
    en = 1'b1;
    en_rise = $realtime;
  endtask

  task automatic power_down(int periods);
    after_rise(5.0);
    en = 1'b0;
    #(periods * PERIOD);
  endtask

  // kick falls K + 1 to K + 2 periods after en, ready one period later
  task automatic check_burst_timing();
    #(6 * PERIOD);
    for (int i = 0; i < 2; i++) begin
      realtime kick_delay = kick_fall[i] - en_rise;
      realtime ready_delay = ready_rise[i] - en_rise;
      $display("%t  %s  K = %0d: kick fell %0.2f ns and ready rose %0.2f ns after en", $realtime,
               scenario, (i + 1), kick_delay, ready_delay);
      if (kick_fall[i] < en_rise || kick_delay < ((i + 1) + 1) * PERIOD ||
          kick_delay > ((i + 1) + 2) * PERIOD)
        fail($sformatf("K = %0d kick fall %0.2f ns after en", (i + 1), kick_delay));
      if (ready_rise[i] < en_rise || ready_delay < ((i + 1) + 2) * PERIOD ||
          ready_delay > ((i + 1) + 3) * PERIOD)
        fail($sformatf("K = %0d ready rise %0.2f ns after en", (i + 1), ready_delay));
    end
  endtask

  // the spec window for K = 2 at 32 MHz
  task automatic check_kick_window();
    realtime kick_delay = kick_fall[1] - en_rise;
    if (kick_fall[1] < en_rise || kick_delay < 93.75 || kick_delay > 125.0)
      fail($sformatf("K = 2 kick fall %0.2f ns after en, outside 94 to 125 ns", kick_delay));
  endtask

  task automatic check_ready(bit expected);
    for (int i = 0; i < 2; i++)
      if (dut_out[i][0] !== expected) fail($sformatf("K = %0d ready is %b", (i + 1), dut_out[i][0]));
  endtask

  task automatic check_slices(logic [3:0] expected);
    for (int i = 0; i < 2; i++)
      if (dut_out[i][7:4] !== expected)
        fail($sformatf("K = %0d slice_on is %b, expected %b", (i + 1), dut_out[i][7:4], expected));
  endtask

  // scenarios
  initial begin
    $timeformat(-9, 2, " ns", 12);
    en = 1'b0;
    pwr = 2'd3;
    #3 rst_n = 1'b0;
    #(SETTLE) checking = 1'b1;
    after_fall(4.0);
    rst_n = 1'b1;
    #(4 * PERIOD);

    begin_scenario("enable while clk is high");
    after_rise(8.0);
    enable();
    check_burst_timing();
    power_down(4);

    begin_scenario("enable while clk is low");
    after_fall(8.0);
    enable();
    check_burst_timing();
    power_down(4);

    begin_scenario("enable 1 ns before a rising edge");
    after_fall(HALF - 1.0);
    enable();
    check_burst_timing();
    check_kick_window();
    power_down(4);

    begin_scenario("enable 1 ns after a rising edge");
    after_rise(1.0);
    enable();
    check_burst_timing();
    check_kick_window();
    power_down(4);

    begin_scenario("enable 0.1 ns before and after a rising edge");
    after_fall(HALF - 0.1);
    enable();
    check_burst_timing();
    check_kick_window();
    power_down(3);
    after_rise(0.1);
    enable();
    check_burst_timing();
    check_kick_window();
    power_down(3);

    // en low for less than a period, in each state of the burst
    for (int edge_count = 1; edge_count <= 6; edge_count++) begin
      begin_scenario($sformatf("short power-down after edge %0d", edge_count));
      after_fall(6.0);
      enable();
      repeat (edge_count) @(posedge clk);
      after_fall(3.0);
      en = 1'b0;
      #20.0;
      enable();
      check_burst_timing();
      check_ready(1'b1);
      power_down(3);
    end

    begin_scenario("power-down of three periods during kick");
    after_fall(6.0);
    enable();
    repeat (3) @(posedge clk);
    after_rise(4.0);
    en = 1'b0;
    #(3 * PERIOD);
    enable();
    check_burst_timing();
    power_down(3);

    begin_scenario("power-down of three periods with ready high");
    after_fall(6.0);
    enable();
    #(7 * PERIOD);
    check_ready(1'b1);
    after_rise(4.0);
    en = 1'b0;
    #(3 * PERIOD + 3.0);
    check_ready(1'b0);
    enable();
    check_burst_timing();
    power_down(3);

    begin_scenario("second burst after 100 ns of power-down");
    after_fall(HALF - 1.0);
    enable();
    check_burst_timing();
    check_kick_window();
    check_ready(1'b1);
    after_rise(3.0);
    en = 1'b0;
    #100.0;
    enable();
    check_burst_timing();
    check_kick_window();
    check_ready(1'b1);
    power_down(3);

    // edge 0 is idle, then synchronising, counting, kick ended and ready for both K
    for (int edge_count = 0; edge_count <= 6; edge_count++) begin
      for (int phase = 0; phase < 2; phase++) begin
        if (phase) begin_scenario($sformatf("reset after edge %0d, asserted while clk is low", edge_count));
        else begin_scenario($sformatf("reset after edge %0d, asserted while clk is high", edge_count));
        after_fall(6.0);
        if (edge_count > 0) enable();
        repeat (edge_count) @(posedge clk);
        if (phase) after_fall(5.0);
        else after_rise(5.0);
        rst_n = 1'b0;
        #(2 * PERIOD);
        if (edge_count == 0) enable();
        #(2 * PERIOD);
        check_ready(1'b0);
        if (phase) after_rise(HALF - 1.0);
        else after_fall(HALF - 1.0);
        rst_n = 1'b1;
        #(7 * PERIOD);
        check_ready(1'b1);
        power_down(3);
      end
    end

    begin_scenario("reset released 1 ns after a rising edge");
    after_fall(6.0);
    enable();
    #(2 * PERIOD);
    rst_n = 1'b0;
    after_rise(1.0);
    rst_n = 1'b1;
    #(7 * PERIOD);
    check_ready(1'b1);
    power_down(3);

    begin_scenario("reset pulse shorter than a period during kick");
    after_fall(6.0);
    enable();
    repeat (3) @(posedge clk);
    after_fall(2.0);
    rst_n = 1'b0;
    #8.0 rst_n = 1'b1;
    #(7 * PERIOD);
    check_ready(1'b1);
    power_down(3);

    // high glitches from idle
    begin_scenario("en high glitch within the low phase");
    after_fall(3.0);
    en = 1'b1;
    #5.0 en = 1'b0;
    #(6 * PERIOD);

    begin_scenario("en high glitch within the high phase");
    after_rise(3.0);
    en = 1'b1;
    #5.0 en = 1'b0;
    #(6 * PERIOD);

    begin_scenario("en high glitch across a rising edge");
    after_fall(HALF - 3.0);
    en = 1'b1;
    #6.0 en = 1'b0;
    #(6 * PERIOD);

    begin_scenario("en high glitch across a falling edge");
    after_rise(HALF - 3.0);
    en = 1'b1;
    #6.0 en = 1'b0;
    #(6 * PERIOD);

    begin_scenario("en high glitch of 28 ns across a rising edge");
    after_fall(2.0);
    en = 1'b1;
    #28.0 en = 1'b0;
    #(6 * PERIOD);

    // low glitches during a burst, within each phase and across each edge
    for (int edge_count = 1; edge_count <= 6; edge_count++) begin
      for (int place = 0; place < 4; place++) begin
        begin_scenario($sformatf("en low glitch after edge %0d, %s", edge_count, glitch_place(place)));
        after_fall(6.0);
        enable();
        repeat (edge_count) @(posedge clk);
        case (place)
          0: after_fall(4.0);
          1: after_rise(4.0);
          2: after_fall(HALF - 2.0);
          default: after_rise(HALF - 2.0);
        endcase
        en = 1'b0;
        #4.0;
        enable();
        check_burst_timing();
        check_ready(1'b1);
        power_down(3);
      end
    end

    // power levels, each checked against its slices as well as against the model
    for (int level = 3; level >= 0; level--) begin
      logic [3:0] expected;
      case (level)
        3: expected = 4'b1000;
        2: expected = 4'b0111;
        1: expected = 4'b0011;
        default: expected = 4'b0001;
      endcase
      begin_scenario($sformatf("level %0d", level), level);
      #(PERIOD);
      check_slices(4'b0000);
      after_fall(6.0);
      enable();
      #1.0 check_slices(expected);
      check_burst_timing();
      check_slices(expected);
      power_down(1);
      check_slices(4'b0000);
      power_down(2);
    end

    begin_scenario("pwr changed during power-down");
    for (int step = 0; step < 8; step++) begin
      pwr = 2'(step);
      #5.0 check_slices(4'b0000);
    end
    pwr = 2'd1;
    #(PERIOD);
    after_fall(6.0);
    enable();
    #1.0 check_slices(4'b0011);
    power_down(3);

    // a change during a burst waits for the next burst, both upwards and downwards
    begin_scenario("pwr changed during a burst, 3 to 0", 3);
    #(PERIOD);
    after_fall(6.0);
    enable();
    after_rise(2.0);
    pwr = 2'd2;
    #1.0 check_slices(4'b1000);
    repeat (2) @(posedge clk);
    after_fall(HALF - 0.2);
    pwr = 2'd1;
    #1.0 check_slices(4'b1000);
    #(6 * PERIOD);
    check_ready(1'b1);
    pwr = 2'd0;
    #1.0 check_slices(4'b1000);
    #(PERIOD);
    power_down(1);
    check_slices(4'b0000);
    after_fall(6.0);
    enable();
    #1.0 check_slices(4'b0001);
    power_down(3);

    begin_scenario("pwr changed during a burst, 0 to 3", 0);
    #(PERIOD);
    after_fall(6.0);
    enable();
    after_rise(2.0);
    pwr = 2'd3;
    #1.0 check_slices(4'b0001);
    #(7 * PERIOD);
    check_ready(1'b1);
    check_slices(4'b0001);
    power_down(1);
    after_fall(6.0);
    enable();
    #1.0 check_slices(4'b1000);
    power_down(3);

    // pwr must be stable 3 ns before en rises, and a change 3 ns after en waits
    begin_scenario("pwr changed 3 ns before en rises, 0 to 2", 0);
    #(PERIOD);
    after_fall(3.0);
    pwr = 2'd2;
    #3.0 enable();
    #1.0 check_slices(4'b0111);
    check_burst_timing();
    check_slices(4'b0111);
    power_down(3);

    begin_scenario("pwr changed 3 ns before en rises, 3 to 1", 3);
    #(PERIOD);
    after_rise(3.0);
    pwr = 2'd1;
    #3.0 enable();
    #1.0 check_slices(4'b0011);
    check_burst_timing();
    check_slices(4'b0011);
    power_down(3);

    begin_scenario("pwr changed 3 ns after en rises, 1 to 3", 1);
    #(PERIOD);
    after_fall(3.0);
    enable();
    #3.0 pwr = 2'd3;
    #1.0 check_slices(4'b0011);
    check_burst_timing();
    check_slices(4'b0011);
    power_down(1);
    after_fall(6.0);
    enable();
    #1.0 check_slices(4'b1000);
    power_down(3);

    begin_scenario("pwr changed 3 ns after en rises, 2 to 0", 2);
    #(PERIOD);
    after_rise(3.0);
    enable();
    #3.0 pwr = 2'd0;
    #1.0 check_slices(4'b0111);
    check_burst_timing();
    check_slices(4'b0111);
    power_down(1);
    after_fall(6.0);
    enable();
    #1.0 check_slices(4'b0001);
    power_down(3);

    // a low glitch on en is a power-down, so it takes the new level
    begin_scenario("pwr changed during a burst, then an en low glitch", 3);
    #(PERIOD);
    after_fall(6.0);
    enable();
    #(2 * PERIOD);
    pwr = 2'd1;
    #1.0 check_slices(4'b1000);
    after_fall(4.0);
    en = 1'b0;
    #4.0;
    enable();
    #1.0 check_slices(4'b0011);
    check_burst_timing();
    power_down(3);

    // rst_n low loads pwr, since a reset starts the burst again
    begin_scenario("pwr changed during a burst, then a reset", 3);
    #(PERIOD);
    after_fall(6.0);
    enable();
    #(2 * PERIOD);
    pwr = 2'd1;
    #1.0 check_slices(4'b1000);
    after_rise(5.0);
    rst_n = 1'b0;
    #1.0 check_slices(4'b0011);
    pwr = 2'd0;
    #1.0 check_slices(4'b0001);
    after_fall(HALF - 1.0);
    rst_n = 1'b1;
    #3.0 pwr = 2'd2;
    #1.0 check_slices(4'b0001);
    #(7 * PERIOD);
    check_ready(1'b1);
    check_slices(4'b0001);
    power_down(1);
    after_fall(6.0);
    enable();
    #1.0 check_slices(4'b0111);
    power_down(3);

    end_scenario();
    checking = 1'b0;
    if (checks == 0) fail("no comparison was made");
    $display("checks = %0d, mismatches = %0d", checks, mismatches);
    $display("failures = %0d", failures);
    $finish;
  end

  // a stalled scenario must not run forever
  initial begin
    #1ms;
    $display("watchdog: the scenarios did not end within 1 ms");
    $fatal(1);
  end

endmodule
