// The sequencer against its reference schedule, clock by clock

`timescale 1ps/1ps

module sequencer_schedule_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [6:0] rng = 7'd30;
  logic [2:0] gain = 3'd7;
  logic [9:0] design_outputs, reference_outputs;

  sequencer dut (
    .clk(clk), .rst_n(rst_n), .rng(rng), .gain(gain),
    .gate(design_outputs[0]), .dump(design_outputs[1]), .az(design_outputs[2]),
    .strobe(design_outputs[3]), .tx(design_outputs[4]), .g(design_outputs[7:5]),
    .full_tail(design_outputs[8]), .blank(design_outputs[9])
  );

  sequencer_reference reference (
    .clk(clk), .rst_n(rst_n), .rng(rng), .gain(gain),
    .gate(reference_outputs[0]), .dump(reference_outputs[1]), .az(reference_outputs[2]),
    .strobe(reference_outputs[3]), .tx(reference_outputs[4]), .g(reference_outputs[7:5]),
    .full_tail(reference_outputs[8]), .blank(reference_outputs[9])
  );

  always #1500 clk = ~clk;

  // Comparison
  // Both are sampled in the middle of every clock from the first reset on,
  // with === so that an unknown output differs from a known one.
  int  clocks = 0;
  int  differing_clocks = 0;
  int  gates = 0;
  int  strobes = 0;
  bit  started = 1'b0;

  always @(negedge clk) begin
    if (started) begin
      clocks++;
      if (design_outputs !== reference_outputs) begin
        differing_clocks++;
        if (differing_clocks <= 10)
          $display("differ at %0t ps: {blank, full_tail, g, tx, strobe, az, dump, gate} %b, reference %b",
                   $time, design_outputs, reference_outputs);
      end
      gates += reference_outputs[0];
      strobes += reference_outputs[3];
    end
  end

  // Stimulus
  int seed = 11;

  function automatic int draw(input int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic run_cycles(input int count);
    int target;
    target = strobes + count;
    while (strobes < target)
      @(posedge clk);
  endtask

  // A change lands at a random clock and phase, anywhere in the cycle
  task automatic change_inputs(input logic [6:0] new_range, input logic [2:0] new_gain);
    repeat (draw(3000)) @(posedge clk);
    #(draw(2800) + 100);
    rng = new_range;
    gain = new_gain;
  endtask

  task automatic pulse_reset(input int clocks_low);
    repeat (draw(3000)) @(posedge clk);
    #(draw(2800) + 100);
    rst_n = 1'b0;
    repeat (clocks_low) @(posedge clk);
    #(draw(2800) + 100);
    rst_n = 1'b1;
  endtask

  int ranges[] = '{0, 1, 21, 22, 23, 30, 45, 67, 88, 89, 90, 127, 22, 5, 89, 0};

  initial begin
    #100 rst_n = 1'b0;
    started = 1'b1;
    repeat (3) @(posedge clk);
    #700 rst_n = 1'b1;

    // Every range step, with a new gain each time
    foreach (ranges[index]) begin
      change_inputs(7'(ranges[index]), 3'(index));
      run_cycles(2);
    end

    // Range changed twice one clock apart
    for (int step = 0; step < 6; step++) begin
      change_inputs(7'(draw(128)), 3'(draw(8)));
      @(posedge clk);
      #200 rng = 7'(draw(128));
      run_cycles(1);
    end

    // Changes in each clock around az entry
    for (int offset = 0; offset < 6; offset++) begin
      @(posedge reference_outputs[3]);
      repeat (offset) @(posedge clk);
      #200;
      rng = 7'(draw(128));
      gain = 3'(draw(8));
      run_cycles(1);
    end

    // Resets in mid-cycle, short and long
    pulse_reset(1);
    run_cycles(1);
    pulse_reset(40);
    change_inputs(7'd60, 3'd3);
    run_cycles(2);
    pulse_reset(0);
    run_cycles(2);

    $display("clocks = %0d", clocks);
    $display("gates = %0d", gates);
    $display("differing_clocks = %0d", differing_clocks);
    $finish;
  end

endmodule
