// Lists every output edge of the detection wrapper, with the parameters of one deck's image

`timescale 1ps/1ps

module detect_events_tb #(
  parameter int GAIN = 7,
  parameter int NEXT_GAIN = GAIN,
  parameter int GAIN_STEP_GATE = 0,
  parameter int ECHO_FIRST_GATE = 0,
  parameter int RESET_LENGTH = 9000,
  parameter longint STOP = 18_500_000
);

  logic [9:0] controls;

  detect_top #(
    .GAIN(GAIN),
    .NEXT_GAIN(NEXT_GAIN),
    .GAIN_STEP_GATE(GAIN_STEP_GATE),
    .ECHO_FIRST_GATE(ECHO_FIRST_GATE),
    .RESET_LENGTH(RESET_LENGTH)
  ) dut (.tie(1'b0), .controls(controls));

  always @(controls)
    if ($time > 0)
      $display("edge %0d %b", $time, controls);

  initial begin
    #(STOP);
    $finish;
  end

endmodule
