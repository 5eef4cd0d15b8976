// Self-checking testbench for the sequencer

`timescale 1ps/1ps

module sequencer_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [6:0] rng = 7'd0;
  logic [2:0] gain = 3'd0;
  logic       gate, dump, az, full_tail, blank, strobe, tx;
  logic [2:0] g;

  sequencer dut (.*);

  always #1500 clk = ~clk;

  sequencer_monitor monitor (.*);

  // Stimulus
  task automatic wait_strobes(input int count);
    int target;
    int waited;
    target = monitor.strobes + count;
    waited = 0;
    while (monitor.strobes < target && waited < count * 3500) begin
      @(posedge clk);
      waited++;
    end
    monitor.check(monitor.strobes >= target, "cycle stalled");
  endtask

  task automatic set_inputs(input logic [6:0] new_range, input logic [2:0] new_gain);
    @(posedge clk);
    #100;
    rng = new_range;
    gain = new_gain;
  endtask

  // Move to the middle of the gates, well away from az
  task automatic mid_cycle();
    wait_strobes(1);
    repeat (1500) @(posedge clk);
  endtask

  initial begin
    #100 rst_n = 1'b0;
    rng = 7'd0;
    gain = 3'd7;
    repeat (5) @(posedge clk);
    #500 rst_n = 1'b1;

    // Ranges at and around the limits
    wait_strobes(3);
    mid_cycle();
    set_inputs(7'd22, 3'd1);
    wait_strobes(3);
    mid_cycle();
    set_inputs(7'd23, 3'd2);
    wait_strobes(3);

    // A step down by one puts the first candidate gate 21 clocks after az
    mid_cycle();
    set_inputs(7'd22, 3'd3);
    wait_strobes(3);
    mid_cycle();
    set_inputs(7'd89, 3'd6);
    wait_strobes(3);
    mid_cycle();
    set_inputs(7'd90, 3'd7);
    wait_strobes(3);
    mid_cycle();
    set_inputs(7'd127, 3'd0);
    wait_strobes(3);

    // Range step down, and a gain request in the middle of a cycle
    mid_cycle();
    set_inputs(7'd80, 3'd6);
    wait_strobes(3);
    mid_cycle();
    set_inputs(7'd10, 3'd7);
    wait_strobes(3);

    // Reset in the middle of a cycle
    mid_cycle();
    @(posedge clk);
    #700 rst_n = 1'b0;
    rng = 7'd40;
    gain = 3'd5;
    repeat (3) @(posedge clk);
    #500 rst_n = 1'b1;
    wait_strobes(2);

    monitor.check(monitor.strobes >= 26, "too few cycles ran");
    $display("checks = %0d", monitor.checks);
    $display("failures = %0d", monitor.failures);
    $display("unknown_outputs = %0d", monitor.unknown_outputs);
    if (monitor.failures == 0)
      $display("PASS");
    else
      $display("FAIL");
    $finish;
  end

endmodule
