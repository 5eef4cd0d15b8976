// Sequencer reset test: no unknown output from the first reset on

`timescale 1ps/1ps

module seq_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [6:0] rng = 7'd0;
  logic [2:0] gain = 3'd0;
  logic       gate, dump, az, full_tail, blank, strobe, tx;
  logic [2:0] g;

  sequencer dut (.*);

  always #1500 clk = ~clk;

  // Sampling
  // rst_n is low from time zero, with no falling edge, so the flops leave X
  // at the first rising clock edge. Outputs are sampled from then on, in the
  // middle of every clock and just after every edge of rst_n.
  int  samples = 0;
  int  unknown_outputs = 0;
  bit  sampling = 1'b0;

  task automatic sample(input string when);
    samples++;
    if ((^{gate, dump, az, full_tail, blank, strobe, tx, g}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("unknown output %s at %0t ps: gate %b dump %b az %b full_tail %b blank %b strobe %b tx %b g %b",
                 when, $time, gate, dump, az, full_tail, blank, strobe, tx, g);
    end
  endtask

  always @(posedge clk)
    if (!rst_n)
      sampling <= 1'b1;

  always @(negedge clk)
    if (sampling)
      sample("mid-clock");

  always @(rst_n)
    if (sampling)
      #1 sample("after a reset edge");

  // Stimulus
  // Every gain code with ranges at and beyond the clamp. Each run is reset at
  // a point that moves through the schedule, at a phase that moves through
  // the clock, for a time from a glitch to several clocks. Runs reset after
  // start-up first complete one cycle, with the inputs moved during it.
  int ranges[] = '{0, 1, 2, 3, 21, 22, 23, 45, 88, 89, 90, 127};
  int phases[] = '{0, 100, 1500, 2900};
  int lengths[] = '{0, 1, 4};
  int runs = 0;

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic reset_at(input int phase, input int length);
    @(posedge clk);
    #(phase);
    rst_n = 1'b0;
    if (length == 0) begin
      #300;
    end else begin
      wait_clocks(length);
      #700;
    end
    rst_n = 1'b1;
  endtask

  // Points 0 to 3 lie in the start-up, counted from the release of rst_n
  localparam int STARTUP_POINTS = 4;
  localparam int POINTS = 10;

  task automatic move_to(input int point);
    case (point)
      0: wait_clocks(5);                               // dump alone
      1: wait_clocks(360);                             // start-up az entry
      2: wait_clocks(630);                             // end of the full tail
      3: wait_clocks(720);                             // end of start-up az
      4: begin @(posedge gate); wait_clocks(1); end    // just after the first gate
      5: begin @(posedge strobe); wait_clocks(0); end  // strobe
      6: begin @(posedge az); wait_clocks(1); end      // first clock of az
      7: begin @(negedge az); wait_clocks(0); end      // first clock of the settle
      8: begin @(posedge gate); wait_clocks(1500); end // mid-cycle
      default: begin @(negedge az); wait_clocks(63); end
    endcase
  endtask

  initial begin
    wait_clocks(2);
    #700 rst_n = 1'b1;

    foreach (ranges[range_index])
      for (int code = 0; code < 8; code++) begin
        rng = 7'(ranges[range_index]);
        gain = 3'(code);
        if (runs % POINTS >= STARTUP_POINTS) begin
          @(posedge strobe);
          @(negedge az);
          rng = 7'(ranges[(range_index + 3) % ranges.size()]);
          gain = ~3'(code);
        end

        move_to(runs % POINTS);
        reset_at(phases[runs % phases.size()], lengths[runs % lengths.size()]);
        runs++;
      end

    // The last settings through two more cycles
    repeat (2) @(negedge strobe);
    @(negedge az);
    wait_clocks(30);

    $display("runs = %0d", runs);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
