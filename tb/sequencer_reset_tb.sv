// Sequencer reset test

`timescale 1ns/1ps

// Reset must give every output a known level, whatever the clock and the other
// inputs are doing. While RST_N is low, with CLK, SLEEP, START and TEST first
// unknown and then at either level, every output holds its power-down value (PD,
// CLAMP, AZ, TGND and PIXEL_RESET high, all others low). Once RST_N rises with
// SLEEP, START and TEST at known levels, no output is ever X or Z. With SLEEP high
// the outputs keep their power-down values, and with SLEEP low READY rises.

module sequencer_reset_tb;

  localparam realtime PERIOD = 50ns;
  localparam int CASES = 16;
  localparam int RUN_CYCLES = 80;
  localparam logic [13:0] POWER_DOWN = 14'b1_0_0_1_1_0_0_1_0_0_1_0_0_0;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  bit clock_known = 0;
  bit inputs_known = 0;
  bit running = 0;
  bit released = 0;

  int failures = 0;
  int unknown_outputs = 0;
  int unknown_before = 0;

  event check_now;
  event check_end;
  string where;

  function automatic string output_name(input int index);
    case (index)
      13: return "az";
      12: return "cmr1";
      11: return "cmr2";
      10: return "pd";
      9: return "clamp";
      8: return "tbus";
      7: return "tpre";
      6: return "tgnd";
      5: return "tv1";
      4: return "tv2";
      3: return "pixel_reset";
      2: return "tx";
      1: return "sample";
      default: return "ready";
    endcase
  endfunction

  // One sequencer for each level of SLEEP, START, TEST and of CLK in reset
  for (genvar index = 0; index < CASES; index++) begin : scenario
    localparam bit SLEEP_LEVEL = index[0];
    localparam bit START_LEVEL = index[1];
    localparam bit TEST_LEVEL = index[2];
    localparam bit CLOCK_LEVEL = index[3];

    wire sleep = inputs_known ? SLEEP_LEVEL : 1'bx;
    wire start = inputs_known ? START_LEVEL : 1'bx;
    wire test = inputs_known ? TEST_LEVEL : 1'bx;
    wire local_clk = running ? clk : clock_known ? CLOCK_LEVEL : 1'bx;
    wire az, cmr1, cmr2, pd, clamp, tbus, tpre, tgnd, tv1, tv2, pixel_reset, tx, sample, ready;

    sequencer dut (
      .clk(local_clk), .rst_n, .sleep, .start, .test,
      .az, .cmr1, .cmr2, .pd, .clamp, .tbus, .tpre, .tgnd, .tv1, .tv2, .pixel_reset, .tx, .sample,
      .ready
    );

    wire [13:0] outputs = {az, cmr1, cmr2, pd, clamp, tbus, tpre, tgnd, tv1, tv2, pixel_reset, tx, sample,
                          ready};
    logic [13:0] seen_unknown = '0;
    logic [13:0] seen_wrong = '0;
    bit woke = 0;

    function automatic string label();
      return $sformatf("SLEEP %b START %b TEST %b CLK %b in reset", SLEEP_LEVEL, START_LEVEL,
                       TEST_LEVEL, CLOCK_LEVEL);
    endfunction

    // Count each output once per case
    always @(check_now) begin
      bit at_power_down;
      at_power_down = !released || SLEEP_LEVEL;
      for (int bit_index = 0; bit_index < 14; bit_index++) begin
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
          if (!seen_unknown[bit_index]) begin
            seen_unknown[bit_index] = 1'b1;
            unknown_outputs++;
            $display("  UNKNOWN %s is %b %s (%s)", output_name(bit_index), outputs[bit_index], where,
                     label());
          end
        end else if (at_power_down && outputs[bit_index] !== POWER_DOWN[bit_index]) begin
          if (!seen_wrong[bit_index]) begin
            seen_wrong[bit_index] = 1'b1;
            failures++;
            $display("  FAIL %s is %b %s, expected %b (%s)", output_name(bit_index), outputs[bit_index],
                     where, POWER_DOWN[bit_index], label());
          end
        end
      end
    end

    always @(posedge ready) if (released) woke = 1;

    initial #5
      for (int bit_index = 0; bit_index < 14; bit_index++)
        if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_before++;

    always @(check_end)
      if (!SLEEP_LEVEL && !woke) begin
        failures++;
        $display("  FAIL no wake after reset (%s)", label());
      end
  end

  task automatic check(input string label);
    where = label;
    -> check_now;
    #0;
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("sequencer_reset_tb: %0d cases, every input unknown at power-up", CASES);

    // Assert reset with every input unknown
    #10 $display("sequencer_reset_tb: %0d of %0d outputs unknown before reset", unknown_before,
                  14 * CASES);
    rst_n = 1'b0;
    #5 check("in reset with every input unknown");

    // Settle the clock, then the other inputs
    #5 clock_known = 1;
    #15 check("in reset with CLK still");
    #5 inputs_known = 1;
    #15 check("in reset with the inputs at their levels");

    // Run the clock in reset
    $display("sequencer_reset_tb: clock running in reset");
    #5 running = 1;
    fork
      forever #(PERIOD / 2) clk = ~clk;
    join_none
    repeat (4) begin
      @(negedge clk);
      check("in reset with the clock running");
    end

    // Release reset away from the rising edge
    $display("sequencer_reset_tb: reset released at %t", $realtime + PERIOD / 4);
    #(PERIOD / 4) rst_n = 1'b1;
    released = 1;
    repeat (RUN_CYCLES) begin
      @(negedge clk);
      check("after reset");
    end
    -> check_end;
    #0;

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0)
      $fatal(1, "sequencer_reset_tb: FAILED");
    $display("sequencer_reset_tb: PASSED");
    $finish;
  end

endmodule
