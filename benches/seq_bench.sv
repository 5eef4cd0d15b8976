// Sequencer driving the channel model: schedule checks, hits and silence

`timescale 1ps/1ps

module seq_bench;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [6:0] rng = 7'd30;
  logic [2:0] gain = 3'd7;
  logic       gate, dump, az, full_tail, blank, strobe, tx;
  logic [2:0] g;
  real        vin = 0.0;
  real        vout;
  logic       det;

  sequencer dut (.*);

  sequencer_monitor monitor (.*);

  channel_model channel (
    .vin(vin), .g(g), .gate(gate), .dump(dump), .az(az), .strobe(strobe),
    .vout(vout), .det(det)
  );

  always #1500 clk = ~clk;

  // Echo
  // As in the transistor benches: 8 mV differential, 250 ps after the gate
  // rises, 1 ns wide with 100 ps edges, here in steps of 25 ps.
  localparam real ECHO_V = 8e-3;

  bit echo_on = 1'b0;
  int echo_gates = 0;

  always @(posedge gate)
    if (echo_on) begin
      echo_gates++;
      #250;
      for (int step = 1; step <= 4; step++)
        #25 vin = ECHO_V * step / 4;
      #900;
      for (int step = 3; step >= 0; step--)
        #25 vin = ECHO_V * step / 4;
    end

  // Decisions
  // A cycle whose 32 gates all carried an echo at top gain must hit, and one
  // without any echo must stay silent. det may change only at a strobe.
  int hits = 0;
  int silences = 0;

  always @(negedge rst_n)
    echo_gates = 0;

  always @(det)
    if (monitor.reset_seen)
      monitor.check(strobe === 1'b1, "det changed outside the strobe");

  always @(negedge strobe) begin
    if (echo_gates == 32 && g == 3'd7) begin
      monitor.check(det === 1'b1, "no hit after 32 echoes at top gain");
      hits++;
    end else if (echo_gates == 0) begin
      monitor.check(det === 1'b0, "det high after a cycle without echo");
      silences++;
    end
    echo_gates = 0;
  end

  // Stimulus
  task automatic cycles(input int count, input bit with_echo);
    int target;
    int waited;
    target = monitor.strobes + count;
    waited = 0;
    while (monitor.strobes < target && waited < count * 3500 + 800) begin
      @(posedge clk);
      waited++;
      // echo is switched only between cycles, while the gate is closed
      if (dump)
        echo_on = with_echo;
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
    @(negedge az);
    repeat (1500) @(posedge clk);
  endtask

  // Inputs changed in a given clock of az, counted from 1 at az entry
  // The monitor expects the values present in the first clock of az, so a
  // change from the second clock on must wait for the next az, and one in
  // the clock after az as well.
  task automatic set_inputs_in_az(input int az_clock, input logic [6:0] new_range,
                                  input logic [2:0] new_gain);
    @(posedge az);
    repeat (az_clock - 1) @(posedge clk);
    #100;
    monitor.check((az === 1'b1) == (az_clock <= 64), "inputs not changed in the intended clock of az");
    rng = new_range;
    gain = new_gain;
  endtask

  initial begin
    #100 rst_n = 1'b0;
    repeat (5) @(posedge clk);
    #500 rst_n = 1'b1;

    // Hit, then silence, at range 30
    cycles(1, 1'b1);
    cycles(1, 1'b0);

    // Range and gain asked for in mid-cycle; the gain is taken at az
    mid_cycle();
    set_inputs(7'd89, 3'd3);
    cycles(2, 1'b0);

    // Changes inside az: in its first clock, taken at once, then in its
    // middle, its last clock and the clock after, each taken at the next az
    set_inputs_in_az(1, 7'd60, 3'd7);
    cycles(1, 1'b0);
    set_inputs_in_az(33, 7'd25, 3'd4);
    cycles(2, 1'b0);
    set_inputs_in_az(64, 7'd70, 3'd6);
    cycles(2, 1'b0);
    set_inputs_in_az(65, 7'd40, 3'd2);
    cycles(2, 1'b0);

    // Ranges at and beyond both ends of the clamp, and down from 23 to 22,
    // where the first gate waits one period
    set_inputs(7'd127, 3'd7);
    cycles(2, 1'b0);
    set_inputs(7'd90, 3'd1);
    cycles(1, 1'b0);
    set_inputs(7'd0, 3'd5);
    cycles(2, 1'b0);
    set_inputs(7'd1, 3'd6);
    cycles(1, 1'b0);
    set_inputs(7'd2, 3'd7);
    cycles(1, 1'b0);
    set_inputs(7'd3, 3'd0);
    cycles(1, 1'b0);
    set_inputs(7'd23, 3'd7);
    cycles(1, 1'b0);
    set_inputs(7'd22, 3'd7);
    cycles(1, 1'b0);

    // Reset in mid-cycle, then a hit at the new range and silence
    mid_cycle();
    @(posedge clk);
    #700 rst_n = 1'b0;
    rng = 7'd45;
    repeat (3) @(posedge clk);
    #500 rst_n = 1'b1;
    cycles(1, 1'b1);
    cycles(1, 1'b0);

    monitor.check(monitor.startups == 2, "not every start-up was checked");
    monitor.check(hits == 2, "not every hit cycle was judged");
    monitor.check(silences == 21, "not every silent cycle was judged");
    $display("startups = %0d", monitor.startups);
    $display("hits = %0d", hits);
    $display("silences = %0d", silences);
    $display("checks = %0d", monitor.checks);
    $display("failures = %0d", monitor.failures);
    $finish;
  end

endmodule
