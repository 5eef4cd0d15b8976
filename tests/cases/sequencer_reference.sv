// Reference schedule: the sequencer before its extra register stage, kept as a
// test input. The design under rtl/ must match it output for output, clock
// for clock, because the transistor benches place breakpoints on its edges.

`timescale 1ps/1ps

module sequencer_reference (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] rng,
  input  logic [2:0] gain,
  output logic       gate,
  output logic       dump,
  output logic       az,
  output logic       full_tail,
  output logic       blank,
  output logic       strobe,
  output logic       tx,
  output logic [2:0] g
);

  localparam int unsigned LAST_COUNT = 89;
  localparam int unsigned WINDOWS = 32;
  localparam int unsigned AZ_CLOCKS = 64;
  localparam int unsigned SETTLE_CLOCKS = 22;
  localparam int unsigned DUMP_ALONE_PERIODS = 4;
  localparam int unsigned STARTUP_AZ_PERIODS = 4;
  localparam int unsigned FULL_TAIL_PERIODS = 3;

  // Reset synchroniser
  logic [1:0] release_sync;
  logic       run_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      release_sync <= '0;
    else
      release_sync <= {release_sync[0], 1'b1};
  end

  assign run_n = release_sync[1];

  // Period counter as a divide-by-8 prescaler and a 4-bit count of its
  // carries, so no stage carries more than four bits. count = 8 high + low.
  logic [2:0] low;
  logic [3:0] high;
  logic       period_end;

  assign period_end = (high == 4'(LAST_COUNT / 8)) && (low == 3'(LAST_COUNT % 8));

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      low <= '0;
      high <= '0;
    end else if (period_end) begin
      low <= '0;
      high <= '0;
    end else begin
      low <= low + 3'd1;
      if (low == 3'd7)
        high <= high + 4'd1;
    end
  end

  // Range and gain, taken in the first clock of every az
  logic [6:0] range_q;
  logic       take_inputs;
  logic [3:0] tail;
  logic       az_begin;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      take_inputs <= 1'b0;
    else
      take_inputs <= az_begin;
  end

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      range_q <= 7'd3;
      g <= '0;
    end else if (take_inputs) begin
      range_q <= (rng > 7'(LAST_COUNT)) ? 7'(LAST_COUNT) : (rng < 7'd3) ? 7'd3 : rng;
      g <= gain;
    end
  end

  // Gate match, registered
  logic match;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      match <= 1'b0;
    else
      match <= (high == range_q[6:3]) && (low == range_q[2:0]);
  end

  // Window count and the end of the cycle
  logic [4:0] windows;
  logic       final_window;
  logic [4:0] settle;
  logic       armed;
  logic       fire;
  logic       last_fire;
  logic       dump_state;
  logic       clear;

  assign fire = armed && match;
  assign last_fire = fire && final_window;
  assign clear = dump_state || last_fire || (tail != '0);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      windows <= '0;
      final_window <= 1'b0;
      tail <= '0;
    end else begin
      if (fire) begin
        windows <= windows + 5'd1;
        final_window <= (windows == 5'(WINDOWS - 2));
      end
      tail <= {tail[2:0], last_fire};
    end
  end

  // Settle count after dump
  // It restarts on the last gate as well, so no gate can follow it before az.
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      settle <= '0;
      armed <= 1'b0;
    end else if (clear) begin
      settle <= '0;
      armed <= 1'b0;
    end else if (!armed) begin
      settle <= settle + 5'd1;
      armed <= (settle == 5'(SETTLE_CLOCKS - 2));
    end
  end

  // Start-up: dump alone, then az on the full tail and on the small one
  // dump_state is an internal copy of dump, so the output flops drive only
  // the pins.
  logic [5:0] az_clocks;
  logic       startup;
  logic [3:0] startup_periods;
  logic       az_end;

  assign az_begin = tail[3]
      || (startup && period_end && (startup_periods == 4'(DUMP_ALONE_PERIODS - 1)));
  assign az_end = startup
      ? (period_end && (startup_periods == 4'(DUMP_ALONE_PERIODS + STARTUP_AZ_PERIODS - 1)))
      : (az_clocks == 6'(AZ_CLOCKS - 1));

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      startup <= 1'b1;
      startup_periods <= '0;
      az_clocks <= '0;
      dump_state <= 1'b1;
      az <= 1'b0;
      dump <= 1'b1;
      full_tail <= 1'b0;
    end else begin
      if (startup && period_end)
        startup_periods <= startup_periods + 4'd1;

      if (!az)
        az_clocks <= '0;
      else if (az_clocks != '1)
        az_clocks <= az_clocks + 6'd1;

      if (az && az_end) begin
        startup <= 1'b0;
        dump_state <= 1'b0;
        az <= 1'b0;
        dump <= 1'b0;
      end else if (az_begin) begin
        dump_state <= 1'b1;
        az <= 1'b1;
        dump <= 1'b1;
      end

      if (startup && period_end)
        full_tail <= (startup_periods >= 4'(DUMP_ALONE_PERIODS - 1))
            && (startup_periods < 4'(DUMP_ALONE_PERIODS + FULL_TAIL_PERIODS - 1));
    end
  end

  // Output pulses
  logic period_start;
  logic blank_next;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      period_start <= 1'b0;
      blank_next <= 1'b0;
      tx <= 1'b0;
      blank <= 1'b0;
      gate <= 1'b0;
      strobe <= 1'b0;
    end else begin
      period_start <= (high == '0) && (low == '0);
      blank_next <= (high == '0) && (low <= 3'd2);
      tx <= period_start;
      blank <= blank_next;
      gate <= fire;
      strobe <= tail[1];
    end
  end

endmodule
