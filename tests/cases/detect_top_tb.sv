// Testbench for the detection wrapper: echo timing, cycles and gain

`timescale 1ps/1ps

module detect_top_tb;

  logic       tie = 1'b0;
  logic [9:0] controls;
  logic       echo, strobe, full_tail, blank, az, dump, gate;
  logic [2:0] g;

  detect_top dut (.tie(tie), .controls(controls));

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

  // Echo position against its gate
  time gate_rise = 0;
  time echo_rise = 0;
  int  gates = 0;
  int  echoes = 0;
  int  strobes = 0;
  int  echoes_at_strobe[2] = '{0, 0};
  int  gates_at_strobe[2] = '{0, 0};
  time strobe_time[2] = '{0, 0};

  always @(posedge gate) begin
    gate_rise = $time;
    gates++;
  end

  always @(posedge echo) begin
    echo_rise = $time;
    echoes++;
    check(echo_rise - gate_rise == dut.ECHO_DELAY, "echo not at its delay after the gate");
    check(!az && !dump, "echo during az");
    check(!blank, "echo during blank");
  end

  // Blank against the gate
  int blanks = 0;

  always @(posedge blank) begin
    blanks++;
    check(!gate, "blank rises in a gate");
  end

  always @(posedge gate)
    check(!blank, "gate rises in a blank");

  always @(negedge echo)
    check($time - echo_rise == dut.ECHO_WIDTH, "echo width wrong");

  always @(posedge strobe) begin
    if (strobes < 2) begin
      echoes_at_strobe[strobes] = echoes;
      gates_at_strobe[strobes] = gates;
      strobe_time[strobes] = $time;
    end
    strobes++;
  end

  initial begin
    #19_600_000;
    check(strobes == 2, "not exactly two strobes in 19.6 us");
    check(echoes_at_strobe[0] == 32, "hit cycle has not 32 echoes");
    check(echoes_at_strobe[1] == 32, "quiet cycle has an echo");
    check(echoes == 32, "echo after the quiet cycle");
    check(gates_at_strobe[0] == 32 && gates_at_strobe[1] == 64, "not 32 gates a cycle");
    check(g == 3'd7, "gain is not the top code");
    check(blanks == 73, "not one blank a period from the reset release");
    check(strobe_time[1] > 18_000_000 && strobe_time[1] < 19_550_000,
          "second strobe outside the run");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("first_strobe_ns = %0d", strobe_time[0] / 1000);
    $display("second_strobe_ns = %0d", strobe_time[1] / 1000);
    if (failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
