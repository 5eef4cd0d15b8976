// Auto-zero servo: the correction stored during az, its residual and its droop over the cycle

`timescale 1ps/1ps

module az_servo_model (
  input  logic tick,
  input  real  offset,
  input  logic az,
  output real  correction
);

  `include "model_params.svh"

  real residual, droop_per_us;

  initial begin
    residual     = get("servo.residual_pct", 0.7) / 100.0;
    droop_per_us = get("servo.droop_pct_per_us", 0.0) / 100.0;
  end

  // The servo settles within az to all but the residual share of the offset at
  // the core input, and the stored value then drifts by a fixed share of that
  // offset each microsecond.
  real stored = 0.0;
  real held_ns = 0.0;

  always @(negedge az) begin
    stored = offset * (1.0 - residual);
    held_ns = $realtime / 1000.0;
  end

  always @(tick or az)
    if (az)
      correction = offset;
    else
      correction = stored + offset * droop_per_us * ($realtime / 1000.0 - held_ns) / 1000.0;

endmodule
