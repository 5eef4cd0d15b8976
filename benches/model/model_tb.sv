// Model bench: the sequencer drives the model through 100 detection cycles, echoes in every other one

`timescale 1ps/1ps

module model_tb;

  localparam int RANGE = 30;
  localparam int GAIN = 7;
  localparam int ECHO_DELAY_PS = 260;
  localparam int ECHO_WIDTH_PS = 1000;
  localparam int EDGE_PS = 100;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       gate, dump, az, full_tail, blank, strobe, tx, det;
  logic [2:0] g;
  real        vin = 0.0;
  real        vout;
  real        echo_v = 8e-3;
  int         cycles = 100;
  logic       trace = 1'b0;

  // +echo_mv, +cycles and +trace_windows serve the longer model records
  initial begin
    real echo_mv;
    if ($value$plusargs("echo_mv=%f", echo_mv))
      echo_v = echo_mv / 1000.0;
    void'($value$plusargs("cycles=%d", cycles));
    trace = $test$plusargs("trace_windows");
  end

  always #1500 clk = ~clk;

  initial begin
    #1000 rst_n = 1'b0;
    #9000 rst_n = 1'b1;
  end

  sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .rng(7'(RANGE)), .gain(3'(GAIN)),
    .gate(gate), .dump(dump), .az(az), .full_tail(full_tail), .blank(blank),
    .strobe(strobe), .tx(tx), .g(g)
  );

  channel_model channel (
    .vin(vin), .g(g), .gate(gate), .dump(dump), .az(az), .strobe(strobe),
    .vout(vout), .det(det)
  );

  // Echo
  // The same shape as the transistor benches' bridges: 250 ps after the gate
  // plus the cosimulation's 10 ps, 100 ps edges, 1 ns between edge starts.
  int cycle = 0;

  task automatic ramp(input real from, input real to);
    for (int i = 1; i <= 5; i++) begin
      vin = from + (to - from) * i / 5.0;
      #(EDGE_PS / 5);
    end
  endtask

  always @(posedge gate)
    if (cycle % 2 == 0) begin
      #(ECHO_DELAY_PS);
      ramp(0.0, echo_v);
      #(ECHO_WIDTH_PS - EDGE_PS);
      ramp(echo_v, 0.0);
      vin = 0.0;
    end

  // Decisions, read as the strobe falls
  // Reset takes the strobe from x to 0, which is not a decision.
  int  hits = 0, false_alarms = 0;
  real first_mv;
  logic deciding = 1'b0;

  // Each level is read 5 ns after its gate rises, after the window has
  // closed and before the last one's strobe kicks the output.
  int windows = 0;

  always @(posedge gate)
    if (trace && cycle == 0) begin
      windows++;
      #5000 $display("window_%0d_mv = %.4f", windows, vout * 1000.0);
    end

  always @(posedge strobe) begin
    deciding = 1'b1;
    if (cycle == 0)
      first_mv = vout * 1000.0;
  end

  always @(negedge strobe)
    if (deciding) begin
      deciding = 1'b0;
      if (cycle % 2 == 0)
        hits += det;
      else
        false_alarms += det;
      cycle++;
      if (cycle == cycles) begin
        $display("cycles = %0d", cycle);
        $display("out32_mv = %.4f", first_mv);
        $display("hits = %0d", hits);
        $display("echo_cycles = %0d", (cycles + 1) / 2);
        $display("false_alarms = %0d", false_alarms);
        $finish;
      end
    end

  initial begin
    #(64'(cycles + 4) * 8_640_000);
    $display("model bench: only %0d cycles", cycle);
    $fatal(1);
  end

endmodule
