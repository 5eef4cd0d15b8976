// Real-number model of the regal-echo channel, for the chip's simulations.
// The blocks exchange real voltages and step together on a 20 ps tick that
// runs only while an echo, a gate or the VGA's own response is under way, so
// a 270 ns period costs a few hundred steps.  Block parameters come from
// short transistor runs at one corner (+model_params=FILE); without a file the
// typical values stand.

`timescale 1ps/1ps

module channel_model (
  input  real        vin,
  input  logic [2:0] g,
  input  logic       gate,
  input  logic       dump,
  input  logic       az,
  input  logic       strobe,
  output real        vout,
  output logic       det
);

  `include "model_params.svh"

  localparam int STEP_PS = 20;
  localparam real SPAN_NS = 4.0;

  real  step_ns = STEP_PS / 1000.0;
  real  offset;
  logic tick = 1'b0;

  initial offset = get("chain.offset_mv", 0.0) / 1000.0;

  // Stepping
  // After each gate rise we keep stepping for SPAN_NS, past the end of the
  // integration window.
  real  gate_rise_ns = -1e9;
  logic vga_busy;

  always @(posedge gate)
    gate_rise_ns = $realtime / 1000.0;

  always begin
    if (vin != 0.0 || vga_busy || $realtime / 1000.0 - gate_rise_ns < SPAN_NS)
      #(STEP_PS) tick = ~tick;
    else
      @(vin or posedge gate);
  end

  // Blocks
  real vga_out, noise_density, correction, level, kick;

  vga_model vga (
    .tick(tick), .step_ns(step_ns), .vin(vin), .g(g), .tie(az),
    .vout(vga_out), .noise_density(noise_density), .busy(vga_busy)
  );

  az_servo_model servo (
    .tick(tick), .offset(offset), .az(az), .correction(correction)
  );

  gm_int_model integrator (
    .tick(tick), .step_ns(step_ns), .vin(vga_out), .offset(offset),
    .correction(correction), .noise_density(noise_density), .gate(gate), .dump(dump),
    .vout(level)
  );

  comparator_model comparator (
    .vin(level), .strobe(strobe), .dump(dump), .det(det), .kick(kick)
  );

  assign vout = level + kick;

endmodule
