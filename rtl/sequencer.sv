// firn-hold sequencer

`timescale 1ns/1ps

module sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic sleep,
  input  logic start,
  input  logic test,
  output logic az,
  output logic cmr1,
  output logic cmr2,
  output logic pd,
  output logic clamp,
  output logic tbus,
  output logic tpre,
  output logic tgnd,
  output logic tv1,
  output logic tv2,
  output logic pixel_reset,
  output logic tx,
  output logic sample,
  output logic ready
);

  // A wake count of 12 cycles released the clamp while VCMB was still settling under the
  // drawn amplifier's bias-line metal, and the first row's common mode sat 5.3 mV high
  // at slow_hot (sim bench), against 0.8 mV with 16
  localparam logic [4:0] WAKE_LAST = 5'd15;
  localparam logic [4:0] ROW_LAST = 5'd11;
  localparam logic [4:0] TEST_ROW_LAST = 5'd22;

  localparam logic [2:0] POWER_DOWN = 3'd0;
  localparam logic [2:0] WAKE = 3'd1;
  localparam logic [2:0] IDLE = 3'd2;
  localparam logic [2:0] PRECHARGE = 3'd3;
  localparam logic [2:0] ROW = 3'd4;

  localparam logic [1:0] BASELINE = 2'd0;
  localparam logic [1:0] VT1 = 2'd1;
  localparam logic [1:0] VT2 = 2'd2;

  logic gated_clk;
  logic asleep, asleep_next;
  logic sleep_meta, sleep_sync;
  logic [2:0] mode, mode_next;
  logic [4:0] count, count_next;
  logic test_active, test_active_next;
  logic [1:0] row_kind, row_kind_next;
  logic bus_closed_next;
  logic boundary;
  logic [4:0] row_last;

  // Root clock gate
  // The enable takes SLEEP straight from the pin, so a falling SLEEP reopens the
  // clock with no gated edge. The clock stops only once the synchroniser is full.
  sg13g2_lgcp_1 clock_gate (
    .GCLK(gated_clk),
    .CLK (clk),
    .GATE(~(asleep & sleep & sleep_meta & sleep_sync))
  );

  // Synchronise SLEEP
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      sleep_meta <= 1'b1;
      sleep_sync <= 1'b1;
    end else begin
      sleep_meta <= sleep;
      sleep_sync <= sleep_meta;
    end

  // Find the row boundary
  always_comb begin
    row_last = test_active ? TEST_ROW_LAST : ROW_LAST;
    case (mode)
      WAKE: boundary = (count == WAKE_LAST);
      ROW: boundary = (count == row_last);
      IDLE, PRECHARGE: boundary = 1'b1;
      default: boundary = 1'b0;
    endcase
  end

  // Next state
  always_comb begin
    mode_next = mode;
    count_next = count + 5'd1;
    test_active_next = test_active;
    row_kind_next = row_kind;
    bus_closed_next = tbus;

    if (mode == POWER_DOWN) begin
      count_next = 5'd0;
      if (!sleep_sync)
        mode_next = WAKE;
    end

    // Close the bus one cycle into the first test row
    if (mode == ROW && test_active && count == 5'd0)
      bus_closed_next = 1'b1;

    if (boundary) begin
      count_next = 5'd0;
      if (sleep_sync) begin
        mode_next = POWER_DOWN;
        test_active_next = 1'b0;
        bus_closed_next = 1'b0;
      end else if (test && !test_active) begin
        // Preset VT2 so that the first test row is a baseline row
        mode_next = PRECHARGE;
        test_active_next = 1'b1;
        row_kind_next = VT2;
      end else begin
        test_active_next = test;
        if (!test)
          bus_closed_next = 1'b0;
        if (start) begin
          mode_next = ROW;
          if (test)
            row_kind_next = (row_kind == VT2) ? BASELINE : row_kind + 2'd1;
          else
            row_kind_next = BASELINE;
        end else begin
          mode_next = IDLE;
        end
      end
    end

    asleep_next = (mode_next == POWER_DOWN);
  end

  // State registers
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      asleep <= 1'b1;
      mode <= POWER_DOWN;
      count <= 5'd0;
      test_active <= 1'b0;
      row_kind <= BASELINE;
    end else begin
      asleep <= asleep_next;
      mode <= mode_next;
      count <= count_next;
      test_active <= test_active_next;
      row_kind <= row_kind_next;
    end

  // Decode the outputs of the next cycle
  logic az_next, cmr1_next, cmr2_next, pd_next, clamp_next, tpre_next;
  logic tgnd_next, tv1_next, tv2_next, pixel_reset_next, tx_next, sample_next, ready_next;
  logic [4:0] next_last;
  logic vt_row;

  always_comb begin
    az_next = 1'b1;
    cmr1_next = 1'b0;
    // Keep one guard cycle between CMR1 opening and CMR2 closing
    cmr2_next = ~cmr1;
    pd_next = 1'b0;
    clamp_next = 1'b0;
    tpre_next = 1'b0;
    tgnd_next = 1'b1;
    tv1_next = 1'b0;
    tv2_next = 1'b0;
    pixel_reset_next = !test_active_next;
    tx_next = 1'b0;
    sample_next = 1'b0;
    ready_next = 1'b1;
    next_last = test_active_next ? TEST_ROW_LAST : ROW_LAST;
    vt_row = test_active_next && row_kind_next != BASELINE;

    case (mode_next)
      POWER_DOWN: begin
        pd_next = 1'b1;
        clamp_next = 1'b1;
        cmr2_next = 1'b0;
        ready_next = 1'b0;
      end
      // Charge the refresh capacitors while the clamp sets the sense capacitors, so
      // that the first CMR1 of the first row shares VCM - VCMB
      WAKE: begin
        clamp_next = 1'b1;
        ready_next = 1'b0;
      end
      PRECHARGE:
        tpre_next = 1'b1;
      ROW: begin
        az_next = (count_next <= 5'd5);

        // Refresh the CMFB in reset, while both outputs sit at the common mode. A refresh
        // in the amplify phase of an over-range row, with one output clipped, would store
        // that row's common-mode error for the rows after it.
        cmr1_next = (count_next >= 5'd2 && count_next <= 5'd5);
        cmr2_next = (count_next >= 5'd7);
        sample_next = (count_next >= 5'd4 && count_next < next_last);
        tx_next = !test_active_next && count_next == 5'd7;

        // Release the pixel two cycles before AZ opens, so that its reset switch's
        // kick is on the column before the reset level is stored
        pixel_reset_next = !test_active_next && count_next <= 5'd3;

        // Test voltage with a guard cycle at each end
        if (vt_row) begin
          tgnd_next = (count_next >= 5'd8);
          tv1_next = row_kind_next == VT1 && count_next >= 5'd1 && count_next <= 5'd6;
          tv2_next = row_kind_next == VT2 && count_next >= 5'd1 && count_next <= 5'd6;
        end
      end
      default: ;
    endcase
  end

  // Output registers
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) begin
      az <= 1'b1;
      cmr1 <= 1'b0;
      cmr2 <= 1'b0;
      pd <= 1'b1;
      clamp <= 1'b1;
      tbus <= 1'b0;
      tpre <= 1'b0;
      tgnd <= 1'b1;
      tv1 <= 1'b0;
      tv2 <= 1'b0;
      pixel_reset <= 1'b1;
      tx <= 1'b0;
      sample <= 1'b0;
      ready <= 1'b0;
    end else begin
      az <= az_next;
      cmr1 <= cmr1_next;
      cmr2 <= cmr2_next;
      pd <= pd_next;
      clamp <= clamp_next;
      tbus <= bus_closed_next;
      tpre <= tpre_next;
      tgnd <= tgnd_next;
      tv1 <= tv1_next;
      tv2 <= tv2_next;
      pixel_reset <= pixel_reset_next;
      tx <= tx_next;
      sample <= sample_next;
      ready <= ready_next;
    end

endmodule
