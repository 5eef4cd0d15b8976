// Sequencer schedule checks, shared by the sequencer's testbenches

`timescale 1ps/1ps

module sequencer_monitor (
  input logic       clk,
  input logic       rst_n,
  input logic [6:0] rng,
  input logic [2:0] gain,
  input logic       gate,
  input logic       dump,
  input logic       az,
  input logic       strobe,
  input logic       tx,
  input logic [2:0] g
);

  // Bookkeeping
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int strobes = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic int clamped(input logic [6:0] value);
    return (value > 7'd89) ? 89 : int'(value);
  endfunction

  // Schedule
  // Outputs are sampled on the falling edge, and inputs only change just
  // after a rising edge, so the value seen here is the one the design takes.
  // Checks start once the design has seen its first reset.
  int   clock_index = 0;
  bit   reset_seen = 1'b0;
  bit   in_startup = 1'b0;
  int   startup_high = 0;
  int   last_tx = -1;
  int   last_gate = -1;
  int   last_window = -1;
  int   az_rise = -1;
  int   az_fall = -1;
  int   gates_in_cycle = 0;
  int   expected_range = 0;
  logic [2:0] expected_gain = 3'd0;
  logic az_prev = 1'b1;
  logic gate_prev = 1'b0;
  logic strobe_prev = 1'b0;
  logic tx_prev = 1'b0;
  logic [2:0] g_prev = 3'd0;
  bit   entry_next = 1'b0;
  int   az_age = 0;

  always @(negedge rst_n)
    reset_seen = 1'b1;

  always @(negedge clk) begin
    clock_index++;

    if (reset_seen) begin
      // Icarus gets $isunknown wrong on a concatenation, so reduce instead
      if ((^{gate, dump, az, strobe, tx, g}) === 1'bx) begin
        unknown_outputs++;
        check(1'b0, "unknown output");
      end else begin
        checks++;
      end
    end

    if (!rst_n) begin
      if (reset_seen)
        check(!gate && !strobe && !tx && az && dump && (g == 3'd0), "outputs not at their reset values");
      in_startup = 1'b1;
      startup_high = 0;
      last_tx = -1;
      last_gate = -1;
      last_window = -1;
      gates_in_cycle = 0;
      az_fall = -1;
      entry_next = 1'b1;
    end else if (reset_seen) begin
      // Inputs are taken in the first clock of az
      if (entry_next || (az && !az_prev)) begin
        expected_range = clamped(rng);
        expected_gain = gain;
        entry_next = 1'b0;
        az_age = 0;
        if (az && !az_prev) begin
          az_rise = clock_index;
          check(last_window >= 0 && clock_index - last_window == 4, "az not 4 clocks after the 32nd gate");
        end
      end

      check(dump === az, "dump differs from az");
      check(!(gate && (az || dump)), "gate during dump or az");

      if (g !== g_prev)
        check(az && az_prev, "g changed outside az");
      if (az && az_age >= 1)
        check(g === expected_gain, "g is not the gain taken at az entry");
      az_age++;

      if (tx) begin
        check(!tx_prev, "tx longer than one clock");
        if (last_tx >= 0)
          check(clock_index - last_tx == 90, "tx period is not 90 clocks");
        last_tx = clock_index;
      end

      if (gate) begin
        check(!gate_prev, "gate longer than one clock");
        check(last_tx >= 0 && clock_index - last_tx == expected_range, "gate not at count rng");
        check(gates_in_cycle < 32, "more than 32 gates in a cycle");
        if (gates_in_cycle == 0)
          check(az_fall >= 0 && clock_index - az_fall >= 22 && clock_index - az_fall < 22 + 90,
                "first gate not in the first period at least 22 clocks after az");
        else
          check(clock_index - last_gate == 90, "gates not in consecutive periods");
        gates_in_cycle++;
        last_gate = clock_index;
        if (gates_in_cycle == 32)
          last_window = clock_index;
      end

      if (strobe) begin
        check(!strobe_prev, "strobe longer than one clock");
        check(gates_in_cycle == 32, "strobe without 32 gates");
        check(last_window >= 0 && clock_index - last_window == 2, "strobe not 2 clocks after the 32nd gate");
        gates_in_cycle = 0;
        strobes++;
      end

      if (az && in_startup)
        startup_high++;
      if (!az && az_prev) begin
        az_fall = clock_index;
        if (in_startup)
          check(startup_high == 360, "start-up az is not 4 periods");
        else
          check(clock_index - az_rise == 64, "az is not 64 clocks");
        in_startup = 1'b0;
      end
    end

    az_prev = az;
    gate_prev = gate;
    strobe_prev = strobe;
    tx_prev = tx;
    g_prev = g;
  end

endmodule
