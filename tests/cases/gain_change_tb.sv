// Testbench for the gain change wrapper: the code holds through the cycle and moves in az

`timescale 1ps/1ps

module gain_change_tb #(
  parameter int GAIN = 7,
  parameter int NEXT_GAIN = GAIN,
  parameter int GAIN_STEP_GATE = 0,
  parameter int ECHO_FIRST_GATE = 0
);

  logic [9:0] controls;
  logic       echo, strobe, full_tail, blank, az, dump, gate;
  logic [2:0] g;

  detect_top #(
    .GAIN(GAIN),
    .NEXT_GAIN(NEXT_GAIN),
    .GAIN_STEP_GATE(GAIN_STEP_GATE),
    .ECHO_FIRST_GATE(ECHO_FIRST_GATE)
  ) dut (.tie(1'b0), .controls(controls));

  assign {echo, g[2], g[1], g[0], strobe, full_tail, blank, az, dump, gate} = controls;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20)
        $display("FAIL at %0t ps: %s", $time, what);
    end
  endtask

  // Every output edge, for the deck's breakpoints
  always @(controls)
    if ($time > 0)
      $display("edge %0d", $time);

  // Code at every gate, request at the first strobe
  int  gates = 0;
  int  echoes = 0;
  int  strobes = 0;
  int  echoes_at_strobe = 0;
  int  gates_at_strobe[2] = '{0, 0};
  time strobe_time[2] = '{0, 0};
  time az_rise = 0;
  time g_change = 0;
  int  g_changes = 0;

  always @(posedge gate) begin
    gates++;
    if (gates <= 32)
      check(g == 3'(GAIN), "first cycle not at the old code");
    else
      check(g == 3'(NEXT_GAIN), "second cycle not at the new code");
  end

  always @(posedge echo)
    echoes++;

  always @(posedge strobe) begin
    if (strobes == 0) begin
      echoes_at_strobe = echoes;
      check(dut.gain == 3'(NEXT_GAIN), "request has not moved by the first strobe");
      check(g == 3'(GAIN), "code moved before the first strobe");
    end
    if (strobes < 2) begin
      strobe_time[strobes] = $time;
      gates_at_strobe[strobes] = gates;
    end
    strobes++;
  end

  always @(posedge az)
    if ($time > 2_200_000 && az_rise == 0)
      az_rise = $time;

  always @(g)
    if ($time > 2_200_000) begin
      g_changes++;
      g_change = $time;
      check(az && dump, "code moved outside az");
    end

  initial begin
    #19_600_000;
    check(strobes == 2, "not exactly two strobes in 19.6 us");
    check(echoes_at_strobe == (ECHO_FIRST_GATE == 0 ? 32 : 0) && echoes == 32,
          "not 32 echoes in the cycle that ECHO_FIRST_GATE names");
    check(gates_at_strobe[0] == 32 && gates_at_strobe[1] == 64, "not 32 gates a cycle");
    check(g_changes == (GAIN == NEXT_GAIN ? 0 : 1), "code did not move exactly once");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("first_strobe_ns = %0d", strobe_time[0] / 1000);
    $display("second_strobe_ns = %0d", strobe_time[1] / 1000);
    $display("az_rise_ps = %0d", az_rise);
    $display("g_change_ps = %0d", g_change);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
