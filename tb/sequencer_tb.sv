// Sequencer testbench

`timescale 1ns/1ps

module sequencer_tb;

  localparam realtime PERIOD = 50ns;

  logic clk = 1'b0;
  logic rst_n;
  logic sleep = 1'b1;
  logic start = 1'b0;
  logic test = 1'b0;
  logic az, cmr1, cmr2, pd, clamp, tbus, tpre, tgnd, tv1, tv2, pixel_reset, tx, sample, ready;

  sequencer dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  wire [13:0] outputs = {az, cmr1, cmr2, pd, clamp, tbus, tpre, tgnd, tv1, tv2, pixel_reset, tx, sample,
                        ready};

  function automatic string output_name(input int index);
    case (index)
      0: return "az";
      1: return "cmr1";
      2: return "cmr2";
      3: return "pd";
      4: return "clamp";
      5: return "tbus";
      6: return "tpre";
      7: return "tgnd";
      8: return "tv1";
      9: return "tv2";
      10: return "pixel_reset";
      11: return "tx";
      12: return "sample";
      default: return "ready";
    endcase
  endfunction

  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("  FAIL %t: %s", $realtime, message);
  endtask

  // Row patterns, cycle 0 first
  localparam string ROW_AZ = "111111000000";
  localparam string ROW_CMR2 = "000000011111";
  localparam string ROW_CMR1 = "001111000000";
  localparam string ROW_SAMPLE = "000011111110";
  localparam string ROW_TX = "000000010000";
  localparam string ROW_PIXEL_RESET = "111100000000";
  localparam string TEST_AZ = "11111100000000000000000";
  localparam string TEST_CMR2 = "00000001111111111111111";
  localparam string TEST_CMR1 = "00111100000000000000000";
  localparam string TEST_SAMPLE = "00001111111111111111110";
  localparam string TEST_TV = "01111110000000000000000";
  localparam string TEST_TGND = "00000000111111111111111";

  typedef enum {OFF, WAKING, IDLING, PRECHARGING, IN_ROW} phase_t;

  phase_t phase;
  int cycle;
  int row_length;
  int kind;
  int next_kind;
  bit test_on;
  bit bus;
  bit [1:0] sync;
  logic [13:0] expected;

  function automatic bit at(input string pattern, input int index);
    return pattern[index] == "1";
  endfunction

  // Expected outputs of the current reference cycle
  function automatic logic [13:0] decode(input logic previous_cmr1);
    bit e_az, e_cmr1, e_cmr2, e_pd, e_clamp, e_tpre, e_tgnd, e_tv1, e_tv2, e_pixel_reset, e_tx, e_sample,
        e_ready;
    e_az = 1; e_cmr1 = 0; e_cmr2 = !previous_cmr1; e_pd = 0; e_clamp = 0; e_tpre = 0;
    e_tgnd = 1; e_tv1 = 0; e_tv2 = 0; e_pixel_reset = !test_on; e_tx = 0; e_sample = 0; e_ready = 1;
    case (phase)
      OFF: begin e_pd = 1; e_clamp = 1; e_cmr2 = 0; e_ready = 0; end
      WAKING: begin e_clamp = 1; e_ready = 0; end
      PRECHARGING: e_tpre = 1;
      IN_ROW:
        if (!test_on) begin
          e_az = at(ROW_AZ, cycle);
          e_cmr1 = at(ROW_CMR1, cycle);
          e_cmr2 = at(ROW_CMR2, cycle);
          e_sample = at(ROW_SAMPLE, cycle);
          e_tx = at(ROW_TX, cycle);
          e_pixel_reset = at(ROW_PIXEL_RESET, cycle);
        end else begin
          e_az = at(TEST_AZ, cycle);
          e_cmr1 = at(TEST_CMR1, cycle);
          e_cmr2 = at(TEST_CMR2, cycle);
          e_sample = at(TEST_SAMPLE, cycle);
          if (kind != 0) e_tgnd = at(TEST_TGND, cycle);
          e_tv1 = kind == 1 && at(TEST_TV, cycle);
          e_tv2 = kind == 2 && at(TEST_TV, cycle);
        end
      default: ;
    endcase
    return {e_az, e_cmr1, e_cmr2, e_pd, e_clamp, bus, e_tpre, e_tgnd, e_tv1, e_tv2, e_pixel_reset, e_tx,
            e_sample, e_ready};
  endfunction

  // Step the reference on every clock, gated or not
  always @(posedge clk or negedge rst_n) begin
    bit synced_sleep, row_end;
    if (!rst_n) begin
      phase = OFF; cycle = 0; kind = 0; next_kind = 0;
      test_on = 0; bus = 0; sync = 2'b11;
      expected = decode(1'b0);
    end else begin
      synced_sleep = sync[1];
      sync = {sync[0], sleep};
      row_end = phase == IDLING || phase == PRECHARGING ||
                (phase == WAKING && cycle == 15) ||
                (phase == IN_ROW && cycle == row_length - 1);
      if (phase == OFF) begin
        if (!synced_sleep) begin
          phase = WAKING;
          cycle = 0;
        end
      end else if (row_end) begin
        cycle = 0;
        if (synced_sleep) begin
          phase = OFF; test_on = 0; bus = 0;
        end else if (test && !test_on) begin
          phase = PRECHARGING; test_on = 1; next_kind = 0;
        end else begin
          if (!test) begin
            test_on = 0; bus = 0;
          end
          if (start) begin
            phase = IN_ROW;
            row_length = test_on ? 23 : 12;
            kind = test_on ? next_kind : 0;
            if (test_on) next_kind = (next_kind + 1) % 3;
          end else begin
            phase = IDLING;
          end
        end
      end else begin
        cycle++;
        if (phase == IN_ROW && test_on && cycle == 1) bus = 1;
      end
      expected = decode(expected[12]);
    end
  end

  // Compare with the reference mid-cycle
  always @(negedge clk) begin
    if (^outputs === 1'bx) begin
      unknown_outputs++;
      $display("  UNKNOWN %t: outputs %b", $realtime, outputs);
    end else if (outputs !== expected) begin
      for (int i = 0; i < 14; i++)
        if (outputs[13 - i] !== expected[13 - i])
          fail($sformatf("%s is %b, expected %b (phase %s, cycle %0d)", output_name(i),
                         outputs[13 - i], expected[13 - i], phase.name(), cycle));
    end
  end

  // Check that outputs move only on a rising clock edge, once
  realtime last_rise = 0;
  always @(posedge clk) last_rise = $realtime;

  for (genvar i = 0; i < 14; i++) begin : edge_check
    realtime last_change = -1;
    always @(outputs[i]) begin
      if (rst_n === 1'b1 && $realtime != last_rise)
        fail($sformatf("%s moved off the clock edge", output_name(13 - i)));
      if ($realtime == last_change && $realtime > 0)
        fail($sformatf("%s glitched", output_name(13 - i)));
      last_change = $realtime;
    end
  end

  // Check switches that must never close together
  always @(outputs) begin
    #1;
    if (tv1 + tv2 + tgnd > 1) fail("tv1, tv2 and tgnd overlap");
    if (cmr1 && cmr2) fail("cmr1 and cmr2 overlap");
    if (tpre && tbus) fail("tpre and tbus overlap");
    if (tx && test_on) fail("tx high in test mode");
    if (pixel_reset && test_on) fail("pixel_reset high in test mode");
    if (pixel_reset && !az) fail("pixel_reset high with AZ open");
  end

  // Count gated clock edges and events
  int gated_edges = 0;
  int tv1_rows = 0, tv2_rows = 0, tx_pulses = 0, precharges = 0;
  always @(posedge dut.gated_clk) gated_edges++;
  always @(posedge tv1) tv1_rows++;
  always @(posedge tv2) tv2_rows++;
  always @(posedge tx) tx_pulses++;
  always @(posedge tpre) precharges++;

  realtime sample_falls[$];
  always @(negedge sample) sample_falls.push_back($realtime);

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic wait_rows(input int count);
    repeat (count) @(negedge sample);
    @(negedge clk);
  endtask

  task automatic wait_phase(input phase_t target, input int limit);
    int waited = 0;
    while (phase != target && waited < limit) begin
      @(negedge clk);
      waited++;
    end
    if (phase != target)
      fail($sformatf("phase %s not reached in %0d cycles", target.name(), limit));
  endtask

  task automatic check_stopped(input string where);
    int edges_before = gated_edges;
    cycles(40);
    if (gated_edges != edges_before)
      fail($sformatf("gated clock ran %0d edges in %s", gated_edges - edges_before, where));
    else
      $display("  gated clock stopped in %s", where);
  endtask

  task automatic check_known(input string where);
    if (^outputs === 1'bx) begin
      unknown_outputs++;
      $display("  UNKNOWN in %s: outputs %b", where, outputs);
    end
  endtask

  // Drop SLEEP 1 ns before a clock edge and time the first two SAMPLE falls
  task automatic timed_wake(input string label);
    realtime sleep_fall, first, second;
    @(posedge clk);
    #(PERIOD - 1ns);
    sleep = 1'b0;
    sleep_fall = $realtime;
    sample_falls.delete();
    while (sample_falls.size() < 2) @(negedge clk);
    first = sample_falls[0] - sleep_fall;
    second = sample_falls[1] - sleep_fall;
    $display("  %s: first SAMPLE fall %0.0f ns, second %0.0f ns after SLEEP fell", label, first, second);
    if (first != 1451ns) fail($sformatf("first SAMPLE fall at %0.0f ns, expected 1451", first));
    if (second != 2051ns) fail($sformatf("second SAMPLE fall at %0.0f ns, expected 2051", second));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);
    $display("sequencer_tb: reset");
    rst_n = 1'b0;
    #1 check_known("reset");
    if (outputs !== 14'b1_0_0_1_1_0_0_1_0_0_1_0_0_0)
      fail($sformatf("reset outputs %b", outputs));
    cycles(3);
    check_known("reset");
    rst_n = 1'b1;
    check_stopped("power-down after reset");

    $display("sequencer_tb: wake with START high");
    start = 1'b1;
    timed_wake("wake 1");
    wait_rows(4);

    $display("sequencer_tb: idle and single rows");
    start = 1'b0;
    cycles(30);
    start = 1'b1;
    cycles(1);
    start = 1'b0;
    cycles(20);
    start = 1'b1;
    wait_rows(2);

    $display("sequencer_tb: sleep request mid-row");
    while (!(phase == IN_ROW && cycle == 5)) @(negedge clk);
    sleep = 1'b1;
    wait_phase(OFF, 20);
    if (phase == OFF && pd !== 1'b1) fail("pd low in power-down");
    check_stopped("power-down after a row");

    $display("sequencer_tb: wake with START low");
    start = 1'b0;
    sleep = 1'b0;
    wait_phase(IDLING, 20);
    cycles(10);
    start = 1'b1;
    wait_rows(3);

    $display("sequencer_tb: short SLEEP pulse");
    sleep = 1'b1;
    cycles(1);
    sleep = 1'b0;
    cycles(40);

    $display("sequencer_tb: sleep during the wake count");
    sleep = 1'b1;
    wait_phase(OFF, 20);
    cycles(5);
    sleep = 1'b0;
    wait_phase(WAKING, 10);
    cycles(4);
    sleep = 1'b1;
    wait_phase(OFF, 20);
    if (ready !== 1'b0) fail("ready high after a wake cut short");
    check_stopped("power-down after a wake cut short");

    $display("sequencer_tb: one-cycle SLEEP low pulse in power-down");
    sleep = 1'b0;
    cycles(1);
    sleep = 1'b1;
    wait_phase(WAKING, 10);
    wait_phase(OFF, 20);
    check_stopped("power-down after a SLEEP low pulse");

    $display("sequencer_tb: sleep and timed wake");
    sleep = 1'b1;
    wait_phase(OFF, 20);
    cycles(5);
    timed_wake("wake 2");

    $display("sequencer_tb: test mode entry mid-row");
    while (!(phase == IN_ROW && cycle == 3)) @(negedge clk);
    test = 1'b1;
    wait_phase(PRECHARGING, 20);
    wait_rows(7);
    $display("  %0d precharge, %0d VT1 rows, %0d VT2 rows", precharges, tv1_rows, tv2_rows);
    if (precharges != 1 || tv1_rows < 2 || tv2_rows < 2) fail("test rows missing");

    $display("sequencer_tb: test mode idle");
    start = 1'b0;
    cycles(30);
    if (tbus !== 1'b1) fail("tbus open in test idle");
    start = 1'b1;
    wait_rows(2);

    $display("sequencer_tb: leaving test mode mid-row");
    while (!(phase == IN_ROW && test_on && cycle == 10)) @(negedge clk);
    test = 1'b0;
    wait_rows(3);
    if (tbus !== 1'b0) fail("tbus closed after test mode");

    $display("sequencer_tb: sleep mid-row in test mode");
    test = 1'b1;
    wait_rows(2);
    while (!(phase == IN_ROW && test_on && cycle == 12)) @(negedge clk);
    sleep = 1'b1;
    wait_phase(OFF, 40);
    check_stopped("power-down from test mode");
    sleep = 1'b0;
    wait_phase(PRECHARGING, 40);
    wait_rows(3);
    if (precharges != 3) fail($sformatf("%0d precharges, expected 3", precharges));
    test = 1'b0;
    wait_rows(1);

    $display("sequencer_tb: reset mid-row with SLEEP low");
    while (!(phase == IN_ROW && cycle == 8)) @(negedge clk);
    #7 rst_n = 1'b0;
    #1 check_known("reset mid-row");
    cycles(2);
    check_known("reset mid-row");
    rst_n = 1'b1;
    repeat (40) if (ready !== 1'b1) @(negedge clk);
    if (ready !== 1'b1) fail("no wake after reset");
    wait_rows(2);

    $display("sequencer_tb: %0d TX pulses, %0d gated clock edges", tx_pulses, gated_edges);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0)
      $fatal(1, "sequencer_tb: FAILED");
    $display("sequencer_tb: PASSED");
    $finish;
  end

  // Stop a hung run
  initial begin
    #2ms;
    fail("timeout");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $fatal(1, "sequencer_tb: timeout");
  end

endmodule
