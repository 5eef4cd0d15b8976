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
  input logic       full_tail,
  input logic       blank,
  input logic       strobe,
  input logic       tx,
  input logic [2:0] g
);

  // Schedule from the release of reset, in clocks after the synchroniser
  localparam int SYNC_EDGES = 2;
  localparam int PERIOD = 90;
  localparam int STARTUP_AZ_START = 4 * PERIOD;
  localparam int SMALL_TAIL_START = 7 * PERIOD;
  localparam int STARTUP_END = 8 * PERIOD;
  localparam int FIRST_TX = 2;
  localparam int BLANK_CLOCKS = 3;

  // Bookkeeping
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int strobes = 0;
  int startups = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  function automatic int clamped(input logic [6:0] value);
    if (value > 7'd89)
      return 89;
    if (value < 7'd3)
      return 3;
    return int'(value);
  endfunction

  // Rising edges since rst_n rose
  // Inputs and rst_n change only between edges, so the count is exact. A
  // reset shorter than a clock restarts it as well.
  int release_edges = 0;

  always @(posedge clk)
    if (rst_n === 1'b1)
      release_edges++;
    else
      release_edges = 0;

  always @(negedge rst_n)
    release_edges = 0;

  // Schedule
  // Outputs are sampled on the falling edge, and inputs only change just
  // after a rising edge, so the value seen here is the one the design takes.
  // Checks start once the design has seen its first reset.
  int   clock_index = 0;
  int   run_clock;
  bit   reset_seen = 1'b0;
  bit   in_startup = 1'b0;
  int   last_tx = -1;
  int   last_gate = -1;
  int   last_window = -1;
  int   az_rise = -1;
  int   az_fall = -1;
  int   gates_in_cycle = 0;
  int   expected_range = 0;
  logic [2:0] expected_gain = 3'd0;
  logic az_prev = 1'b0;
  logic gate_prev = 1'b0;
  logic strobe_prev = 1'b0;
  logic [2:0] g_prev = 3'd0;
  int   az_age = 0;
  bit   startup_az = 1'b0;

  always @(negedge rst_n)
    reset_seen = 1'b1;

  always @(negedge clk) begin
    clock_index++;
    run_clock = release_edges - SYNC_EDGES;

    if (reset_seen) begin
      // Icarus gets $isunknown wrong on a concatenation, so reduce instead
      if ((^{gate, dump, az, full_tail, blank, strobe, tx, g}) === 1'bx) begin
        unknown_outputs++;
        check(1'b0, "unknown output");
      end else begin
        checks++;
      end
    end

    if (!rst_n || (reset_seen && run_clock < 0)) begin
      // Reset, and the synchroniser's two clocks after its release
      if (reset_seen)
        check(!gate && !strobe && !tx && !blank && !az && !full_tail && dump && (g == 3'd0),
              "outputs not at their reset values");
      if (!in_startup)
        startups++;
      in_startup = 1'b1;
      last_tx = -1;
      last_gate = -1;
      last_window = -1;
      gates_in_cycle = 0;
      az_fall = -1;
    end else if (reset_seen) begin
      // Start-up: dump alone, then az on the full tail, then on the small one
      if (in_startup) begin
        check(dump === (run_clock < STARTUP_END), "start-up dump not 8 periods from the release");
        check(az === (run_clock >= STARTUP_AZ_START && run_clock < STARTUP_END),
              "start-up az not in periods 4 to 7 after the release");
        check(full_tail === (run_clock >= STARTUP_AZ_START && run_clock < SMALL_TAIL_START),
              "full_tail not in periods 4 to 6 after the release");
        check(!gate && !strobe, "gate or strobe during start-up");
        if (run_clock >= STARTUP_END)
          in_startup = 1'b0;
      end else begin
        check(dump === az, "dump differs from az");
        check(full_tail === 1'b0, "full_tail outside the start-up az");
      end

      // Inputs are taken in the first clock of az
      if (az && !az_prev) begin
        expected_range = clamped(rng);
        expected_gain = gain;
        az_age = 0;
        az_rise = clock_index;
        startup_az = in_startup;
        if (!in_startup)
          check(last_window >= 0 && clock_index - last_window == 4, "az not 4 clocks after the 32nd gate");
      end

      check(!(gate && (az || dump)), "gate during dump or az");
      check(!(gate && blank), "gate during blank");

      if (g !== g_prev)
        check(az && az_prev, "g changed outside az");
      if (az && az_age >= 1)
        check(g === expected_gain, "g is not the gain taken at az entry");
      az_age++;

      // tx and blank run from the release on, the same in every period
      check(tx === (run_clock >= FIRST_TX && (run_clock - FIRST_TX) % PERIOD == 0),
            "tx not at count 0 of every period");
      check(blank === (run_clock >= FIRST_TX && (run_clock - FIRST_TX) % PERIOD < BLANK_CLOCKS),
            "blank not over the tx clock and the two after it");
      if (tx)
        last_tx = clock_index;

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

      if (!az && az_prev) begin
        az_fall = clock_index;
        if (!startup_az)
          check(clock_index - az_rise == 64, "az is not 64 clocks");
      end
    end

    az_prev = az;
    gate_prev = gate;
    strobe_prev = strobe;
    g_prev = g;
  end

endmodule
