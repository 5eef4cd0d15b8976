// StrongARM comparator: threshold, offset and the kick that it leaves on the integrator

`timescale 1ps/1ps

module comparator_model (
  input  real  vin,
  input  logic strobe,
  input  logic dump,
  output logic det,
  output real  kick
);

  `include "model_params.svh"

  real threshold, offset, kick_held;

  initial begin
    threshold = get("comparator.threshold_mv", 143.0) / 1000.0;
    offset    = get("comparator.offset_mv", 0.0) / 1000.0;
    kick_held = get("comparator.kick_held_mv", 0.0) / 1000.0;
  end

  initial begin
    det = 1'b0;
    kick = 0.0;
  end

  always @(posedge strobe) begin
    det <= vin - offset > threshold;
    kick <= kick_held;
  end

  always @(posedge dump)
    kick <= 0.0;

endmodule
