// The sequencer runs the detection cycle of the channel from a 3 ns clock.
// A 90-clock period counter sends tx and blank at count 0 and opens the gate
// at count rng in 32 consecutive periods; after the 32nd gate it strobes the
// comparator, then holds dump and az for 64 clocks while the integrator
// resets and the servo trims. We release reset through two flops, then run
// dump alone for 4 periods and the start-up az for 4, the first three on the
// servo's full tail. Range and gain are taken only as az begins, and a cycle
// waits for a gate at least 22 clocks after az ends.

`timescale 1ps/1ps

module sequencer (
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

  localparam int unsigned FIRST_COUNT = 3;
  localparam int unsigned LAST_COUNT = 89;
  localparam int unsigned WINDOWS = 32;
  localparam int unsigned AZ_CLOCKS = 64;
  localparam int unsigned SETTLE_CLOCKS = 22;

  // Start-up az from period 4, on the small servo tail from period 7
  localparam logic [2:0] STARTUP_AZ_PERIOD = 3'd4;
  localparam logic [2:0] STARTUP_SMALL_TAIL_PERIOD = 3'd7;

  // Reset synchroniser
  // rst_n clears both flops at once and is released through them, so every
  // other flop leaves reset on a clock edge that the flow times.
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
  // The end of the period and the prescaler's carry are decoded one count
  // ahead into flops, so the counter and the az logic see only flop outputs.
  logic [2:0] low;
  logic [3:0] high;
  logic       period_end;
  logic       carry;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      low <= '0;
      high <= '0;
      period_end <= 1'b0;
      carry <= 1'b0;
    end else begin
      period_end <= (high == 4'((LAST_COUNT - 1) / 8)) && (low == 3'((LAST_COUNT - 1) % 8));
      carry <= (low == 3'd6);
      if (period_end) begin
        low <= '0;
        high <= '0;
      end else begin
        low <= low + 3'd1;
        if (carry)
          high <= high + 4'd1;
      end
    end
  end

  // Start-up periods
  // The period count stops once the start-up az ends. Its decodes are flops,
  // settled long before the period_end they are combined with.
  logic       startup;
  logic [2:0] startup_period;
  logic       startup_az_next;
  logic       small_tail_next;
  logic       startup_last;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      startup_period <= '0;
      startup_az_next <= 1'b0;
      small_tail_next <= 1'b0;
      startup_last <= 1'b0;
    end else begin
      if (startup && period_end)
        startup_period <= startup_period + 3'd1;
      startup_az_next <= startup && (startup_period == STARTUP_AZ_PERIOD - 3'd1);
      small_tail_next <= startup && (startup_period == STARTUP_SMALL_TAIL_PERIOD - 3'd1);
      startup_last <= startup && (startup_period == 3'd7);
    end
  end

  // Range and gain, taken in the first clock of every az
  // The load enable is its own flop, set with az, to keep it off the az
  // compare path.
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
      range_q <= 7'(FIRST_COUNT);
      g <= '0;
    end else if (take_inputs) begin
      if (rng > 7'(LAST_COUNT))
        range_q <= 7'(LAST_COUNT);
      else if (rng < 7'(FIRST_COUNT))
        range_q <= 7'(FIRST_COUNT);
      else
        range_q <= rng;
      g <= gain;
    end
  end

  // Gate match, registered
  // Every output goes through the same two flops after the counter, so their
  // relative timing holds and no compare shares a clock with the control logic.
  logic match;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      match <= 1'b0;
    else
      match <= (high == range_q[6:3]) && (low == range_q[2:0]);
  end

  // Window count and the end of the cycle
  // The window count follows the registered gate, one clock behind the match,
  // because it is read only at the next gate.
  logic [4:0] windows;
  logic       final_window;
  logic [4:0] settle;
  logic       armed;
  logic       fire;
  logic       fired;
  logic       last_fire;
  logic       dump_state;
  logic       clear;

  assign fire = armed && match;
  assign last_fire = fire && final_window;
  assign clear = dump_state || (tail != '0);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      fired <= 1'b0;
      windows <= '0;
      final_window <= 1'b0;
      tail <= '0;
    end else begin
      fired <= fire;
      if (fired) begin
        windows <= windows + 5'd1;
        final_window <= (windows == 5'(WINDOWS - 2));
      end
      tail <= {tail[2:0], last_fire};
    end
  end

  // Settle count after dump
  // A 5-bit LFSR counts the settle clocks, because an incrementer's carry
  // chain missed the 3 ns period at the slow library. It restarts one clock
  // after the last gate, through tail, and stays armed over that clock, when
  // the match is already low, so no gate can follow the last one before az.
  function automatic logic [4:0] settle_step(input logic [4:0] state);
    return {state[3:0], state[4] ^ state[2]};
  endfunction

  function automatic logic [4:0] settle_after(input int steps);
    logic [4:0] state;
    state = 5'b00001;
    for (int step = 0; step < steps; step++)
      state = settle_step(state);
    return state;
  endfunction

  localparam logic [4:0] SETTLE_START = settle_after(0);
  localparam logic [4:0] SETTLE_LAST = settle_after(SETTLE_CLOCKS - 2);

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      settle <= SETTLE_START;
      armed <= 1'b0;
    end else if (clear) begin
      settle <= SETTLE_START;
      armed <= 1'b0;
    end else if (!armed) begin
      settle <= settle_step(settle);
      armed <= (settle == SETTLE_LAST);
    end
  end

  // Dump and az
  // dump_state and az_state are internal copies, so the output flops drive
  // only the pins. az_full marks the 64th clock of az, decoded a clock ahead
  // from a count of 62 or more, because the count stops at 63.
  logic [5:0] az_clocks;
  logic       az_full;
  logic       az_state;
  logic       az_end;

  assign az_begin = tail[3] || (startup_az_next && period_end);
  assign az_end = startup ? (startup_last && period_end) : az_full;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      startup <= 1'b1;
      az_clocks <= '0;
      az_full <= 1'b0;
      az_state <= 1'b0;
      dump_state <= 1'b1;
      az <= 1'b0;
      dump <= 1'b1;
    end else begin
      if (!az_state)
        az_clocks <= '0;
      else if (az_clocks != '1)
        az_clocks <= az_clocks + 6'd1;
      az_full <= az_state && (az_clocks[5:1] == '1);

      if (az_state && az_end) begin
        startup <= 1'b0;
        az_state <= 1'b0;
        dump_state <= 1'b0;
        az <= 1'b0;
        dump <= 1'b0;
      end else if (az_begin) begin
        az_state <= 1'b1;
        dump_state <= 1'b1;
        az <= 1'b1;
        dump <= 1'b1;
      end
    end
  end

  // Full servo tail, over the first three periods of the start-up az
  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n)
      full_tail <= 1'b0;
    else if (startup_az_next && period_end)
      full_tail <= 1'b1;
    else if (small_tail_next && period_end)
      full_tail <= 1'b0;
  end

  // Output pulses
  // blank covers the tx clock and the two after it.
  logic period_start;
  logic tx_late;

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      period_start <= 1'b0;
      tx <= 1'b0;
      tx_late <= 1'b0;
      blank <= 1'b0;
      gate <= 1'b0;
      strobe <= 1'b0;
    end else begin
      period_start <= (high == '0) && (low == '0);
      tx <= period_start;
      tx_late <= tx;
      blank <= period_start || tx || tx_late;
      gate <= fire;
      strobe <= tail[1];
    end
  end

endmodule
