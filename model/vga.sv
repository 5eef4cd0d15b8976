// Two-stage VGA: gain per code, the coupling high-pass, two poles, a delay and soft output limiting

`timescale 1ps/1ps

module vga_model (
  input  logic       tick,
  input  real        step_ns,
  input  real        vin,
  input  logic [2:0] g,
  input  logic       tie,
  output real        vout,
  output real        noise_density,
  output logic       busy
);

  `include "model_params.svh"

  real gain_db [8];
  real f_highpass_hz, f_pole1_hz, f_pole2_hz, delay_ns, v_limit, input_noise;

  initial begin
    for (int code = 0; code < 8; code++)
      gain_db[code] = get($sformatf("vga.gain_db_%0d", code), 6.0 + 24.0 * code / 7.0);
    f_highpass_hz = get("vga.f_highpass_hz", 160e3);
    f_pole1_hz    = get("vga.f_pole1_hz", 300e6);
    f_pole2_hz    = get("vga.f_pole2_hz", 800e6);
    delay_ns      = get("vga.delay_ns", 0.2);
    v_limit       = get("vga.v_limit", 0.6);
    input_noise   = get("chain.noise_nv_rthz", 0.0) * 1e-9;
  end

  // the channel's input noise at the output, for the integrator's draw
  assign noise_density = input_noise * 10.0 ** (gain_db[g] / 20.0);

  // States
  // hold is the coupling caps' inner plate, which decays with the 200 kohm
  // resistors whether or not the model is stepping, so it is brought up to
  // date from the time of its last update.  The model steps while the poles
  // are still moving away from the slow tail that the high-pass leaves.
  real hold = 0.0, pole1 = 0.0, pole2 = 0.0;
  real hold_time_ns = 0.0;
  real tick_time_ns = -1.0;
  real history [0:255];
  int  head = 0;

  function automatic real settle(input real f_hz, input real dt_ns);
    return 1.0 - $exp(-2.0 * 3.14159265358979 * f_hz * dt_ns * 1e-9);
  endfunction

  always @(tick) begin
    real now_ns, decay, coupled, linear, delayed;
    int  taps;

    // high-pass of the coupling caps; tie takes the pair's gates off them
    now_ns = $realtime / 1000.0;
    decay = 1.0 - settle(f_highpass_hz, now_ns - hold_time_ns);
    coupled = vin - hold;
    hold = hold * decay + vin * (1.0 - decay);
    hold_time_ns = now_ns;
    if (tie)
      coupled = 0.0;

    // After a pause the poles have long settled on the slow coupling tail,
    // so they restart from it.
    linear = coupled * 10.0 ** (gain_db[g] / 20.0);
    if (now_ns - tick_time_ns > 1.5 * step_ns) begin
      pole1 = linear;
      pole2 = linear;
      foreach (history[i])
        history[i] = linear;
    end
    tick_time_ns = now_ns;

    pole1 = pole1 + (linear - pole1) * settle(f_pole1_hz, step_ns);
    pole2 = pole2 + (pole1 - pole2) * settle(f_pole2_hz, step_ns);

    taps = $rtoi(delay_ns / step_ns + 0.5);
    history[head] = pole2;
    delayed = history[(head - taps) & 255];
    head = (head + 1) & 255;

    vout = v_limit * $tanh(delayed / v_limit);
    busy = magnitude(linear - pole1) + magnitude(pole1 - pole2) + magnitude(pole2 - delayed) > 1e-6;
  end

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

endmodule
