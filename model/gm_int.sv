// Gated Gm-C integrator: Gm/C over the gate's window, soft input limiting, loss and pedestal per window, dump

`timescale 1ps/1ps

module gm_int_model (
  input  logic tick,
  input  real  step_ns,
  input  real  vin,
  input  real  offset,
  input  real  correction,
  input  real  noise_density,
  input  logic gate,
  input  logic dump,
  output real  vout
);

  `include "model_params.svh"

  real k_per_ns, t_open_ns, t_close_ns, v_limit, capture, loss, pedestal;
  int  seed = 1;

  initial begin
    k_per_ns   = get("gm.k_per_ns", 0.037);
    t_open_ns  = get("gm.t_open_ns", 0.0);
    t_close_ns = get("gm.t_close_ns", 3.3);
    v_limit    = get("gm.v_limit", 1.5);
    capture    = get("gm.capture", 1.0);
    loss       = get("gm.loss_pct", 0.16) / 100.0;
    pedestal   = get("gm.pedestal_mv", 0.0) / 1000.0;
    void'($value$plusargs("seed=%d", seed));
  end

  // dv/dt = (Gm/C) v_limit tanh(v/v_limit) inside the window, where k is
  // Gm/C and capture the share of the echo's charge that the steering passes
  // on.  Each window loses a fixed share of what the caps hold and adds a
  // fixed pedestal from the steering edges.  White noise of density n at the
  // Gm input integrates over a window T to k n sqrt(T/2), drawn once a window.
  real opened_ns = -1e9;
  real level = 0.0;
  real at_open = 0.0;

  always @(posedge gate) begin
    opened_ns = $realtime / 1000.0;
    at_open = level;
  end

  always @(negedge gate) begin
    real noise;

    noise = capture * k_per_ns * noise_density * $sqrt((t_close_ns - t_open_ns) * 1e-9 / 2.0) * 1e9;
    level = level - loss * at_open + pedestal + noise * $dist_normal(seed, 0, 1_000_000) / 1e6;
  end

  always @(tick) begin
    real since_ns, drive;

    since_ns = $realtime / 1000.0 - opened_ns;
    if (!dump && since_ns >= t_open_ns && since_ns < t_close_ns) begin
      drive = vin + offset - correction;
      level = level + capture * k_per_ns * v_limit * $tanh(drive / v_limit) * step_ns;
    end
  end

  always @(posedge dump)
    level = 0.0;

  assign vout = level;

endmodule
