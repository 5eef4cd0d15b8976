// Lists every output edge of the detection wrapper

`timescale 1ps/1ps

module detect_events_tb;

  logic [7:0] controls;

  detect_top dut (.tie(1'b0), .controls(controls));

  always @(controls)
    if ($time > 0)
      $display("edge %0d", $time);

  initial begin
    #18_500_000;
    $finish;
  end

endmodule
