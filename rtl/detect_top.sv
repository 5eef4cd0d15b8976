// Sequencer wrapper for the detection testbench under d_cosim

`timescale 1ps/1ps

module detect_top #(
  parameter int RANGE = 30,
  parameter int GAIN = 7,
  parameter int ECHO_DELAY = 250,
  parameter int ECHO_WIDTH = 1000,
  parameter int ECHO_GATES = 32,
  parameter int ECHO_FIRST_GATE = 0,
  parameter int NEXT_GAIN = GAIN,
  parameter int GAIN_STEP_GATE = 0,
  parameter int RESET_START = 1000,
  parameter int RESET_LENGTH = 9000
) (
  input  logic       tie,
  output logic [9:0] controls
);

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       gate, dump, az, full_tail, blank, strobe, tx;
  logic [2:0] g;
  logic [2:0] gain = 3'(GAIN);

  // Clock and reset
  // The clock lives here, so ngspice only steps where an output moves.
  always #1500 clk = ~clk;

  // Reset starts after ngspice has taken its first small steps; an output
  // change before them is scheduled in the past and draws a warning.
  initial begin
    #(RESET_START) rst_n = 1'b0;
    #(RESET_LENGTH) rst_n = 1'b1;
  end

  sequencer sequencer (
    .clk(clk),
    .rst_n(rst_n),
    .rng(7'(RANGE)),
    .gain(gain),
    .gate(gate),
    .dump(dump),
    .az(az),
    .full_tail(full_tail),
    .blank(blank),
    .strobe(strobe),
    .tx(tx),
    .g(g)
  );

  // Echo in ECHO_GATES gates from gate ECHO_FIRST_GATE, the first cycle by default
  // ECHO_DELAY is counted from the rising gate. With 250 ps the pulse, late
  // by the VGA delay, sits in the middle of the 3 ns window; at tt the
  // integrated step falls by 2% at 0 ps and by 7% at 1 ns.
  logic echo = 1'b0;
  int   gates = 0;

  always @(posedge gate) begin
    if (gates >= ECHO_FIRST_GATE && gates < ECHO_FIRST_GATE + ECHO_GATES) begin
      echo <= #(ECHO_DELAY) 1'b1;
      echo <= #(ECHO_DELAY + ECHO_WIDTH) 1'b0;
    end
    gates <= gates + 1;
  end

  // Gain request, stepped as gate GAIN_STEP_GATE ends
  // The sequencer must hold the old code until the next az. With
  // GAIN_STEP_GATE at 0 the request never moves.
  always @(negedge gate)
    if (GAIN_STEP_GATE > 0 && gates == GAIN_STEP_GATE)
      gain <= 3'(NEXT_GAIN);

  assign controls = {echo, g[2], g[1], g[0], strobe, full_tail, blank, az, dump, gate};

endmodule
