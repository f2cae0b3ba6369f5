// Testbench of the SAFRO model, with an optional square ripple on the supply

`timescale 1ps / 1fs

module safro_vco_tb;

  real vc = 0.9;
  real vdd = 1.8;
  real stop = 200e-9;
  real ripple = 0.0;
  real ripple_frequency = 20e6;
  real phase = 0.0;
  real ripple_edge = 0.2e-9;
  real supply;
  logic out;

  safro_vco dut (.vc(vc), .vdd(supply), .en(1'b1), .out(out), .rdy());

  // settings in volts, seconds and hertz
  initial begin
    void'($value$plusargs("vc=%f", vc));
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("stop=%f", stop));
    void'($value$plusargs("ripple=%f", ripple));
    void'($value$plusargs("ripple_frequency=%f", ripple_frequency));
    void'($value$plusargs("phase=%f", phase));
    void'($value$plusargs("ripple_edge=%f", ripple_edge));
    supply = vdd - ripple / 2.0;
    #(stop * 1s) $finish;
  end

  // ripple edges as ramps of 20 steps
  localparam int RAMP_STEPS = 20;

  task automatic ramp(input real from, input real to);
    for (int step = 1; step <= RAMP_STEPS; step++) begin
      #(ripple_edge / RAMP_STEPS * 1s);
      supply = from + (to - from) * step / RAMP_STEPS;
    end
  endtask

  // The ripple starts low and first rises at the phase, as the benches' supply source does.
  initial begin
    #0;
    if (ripple > 0.0) begin
      #(phase * 1s);
      forever begin
        ramp(vdd - ripple / 2.0, vdd + ripple / 2.0);
        #((0.5 / ripple_frequency - ripple_edge) * 1s);
        ramp(vdd + ripple / 2.0, vdd - ripple / 2.0);
        #((0.5 / ripple_frequency - ripple_edge) * 1s);
      end
    end
  end

  // rising edges in seconds, for the bench to read
  always @(posedge out)
    $display("rise %.15e", $realtime / 1s);

endmodule
