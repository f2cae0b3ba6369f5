// SAFRO real-number model
//
// The ring toggles every half period of f(vc, vdd) = f_ring(vc) (1 + k_rail (VRING(vc, vdd) - VRING0)), where
// f_ring is the ring's frequency referred to the tt rail VRING0 and VRING is the follower's rail under the ring's
// own load. Each ring toggle reaches OUT, inverted, after the shifter and driver's delay t_out(vdd), which is what
// moves an edge under supply ripple. The fitted numbers are set by safro_vco_params.svh, which the model bench
// writes into its run folder at each corner.
//
// EN drives the control block's RTL (rtl/safro_ctrl.sv), which the modelled CLK clocks. Its run_n starts the
// rail, which comes up rail_start after RUN rises and goes down rail_stop after RUN falls, the detector holds
// the block in reset while the rail is down, and the ring runs only on a rail that is up. OUT is the ring's
// output held low while GATE is low, and CLK is the same edge without the hold.

`timescale 1ps / 1fs

// The path counts from the project's root, where every build runs, so a patched copy of the project builds its
// own RTL. Listed beside the model instead, the RTL would be missing from the model folder's copies that tests
// build.
`include "rtl/safro_ctrl.sv"

module safro_vco (
  input var real vc,
  input var real vdd,
  input logic en,
  output logic out,
  output logic rdy
);

  localparam int MOST_POINTS = 32;
  localparam real VDD0 = 1.8;

  // ring referred to VRING0: Vc (V), f (Hz) and the spline's second derivative of f (Hz/V^2)
  int points;
  real table_vc [MOST_POINTS];
  real table_f [MOST_POINTS];
  real table_curve [MOST_POINTS];

  // rail term (V, 1/V)
  real vring0;
  real k_rail;

  // rail under the ring's load and the supply (V, V, Hz, V/V, V)
  real rail_idle;
  real rail_drop;
  real rail_knee;
  real rail_line;
  real rail_vdd;

  // shifter and driver delay (s, 1/V)
  real t_out0;
  real k_out;

  logic ring;

  // enable: rail start and stop (s), which a testbench may change
  real rail_start = 5e-9;
  real rail_stop = 50e-9;
  logic rail;
  logic clk;
  logic rst_n;
  logic gate;
  logic ready;
  logic run_n;
  logic settled;
  int rail_change;
  int rail_up;
  int rail_down;

  // Natural cubic spline of f over the table. Vc outside the table is clamped to its ends.
  function automatic real f_ring(input real control);
    int index;
    real span, lower, upper;
    control = (control < table_vc[0]) ? table_vc[0] : control;
    control = (control > table_vc[points - 1]) ? table_vc[points - 1] : control;
    index = 0;
    while (index < points - 2 && control > table_vc[index + 1])
      index++;
    span = table_vc[index + 1] - table_vc[index];
    lower = (table_vc[index + 1] - control) / span;
    upper = (control - table_vc[index]) / span;
    return lower * table_f[index] + upper * table_f[index + 1] +
           ((lower ** 3 - lower) * table_curve[index] + (upper ** 3 - upper) * table_curve[index + 1]) *
           span * span / 6.0;
  endfunction

  // The follower runs near threshold, so VRING falls with the log of its current, the bleed's and the ring's,
  // and the ring's current goes with its frequency.
  function automatic real vring(input real control, input real supply);
    return rail_idle - rail_drop * $ln(1.0 + f_ring(control) / rail_knee) + rail_line * (supply - rail_vdd);
  endfunction

  function automatic real frequency(input real control, input real supply);
    return f_ring(control) * (1.0 + k_rail * (vring(control, supply) - vring0));
  endfunction

  function automatic real t_out(input real supply);
    return t_out0 * (1.0 + k_out * (supply - VDD0));
  endfunction

  // ring
  initial begin
    `include "safro_vco_params.svh"
    ring = 1'b0;
    // Wait for the inputs' first values before the first half period is timed.
    #0;
    forever begin
      wait (rail);
      if (!(frequency(vc, vdd) > 0.0))
        $fatal(1, "safro_vco: no frequency at vc = %f V, vdd = %f V", vc, vdd);
      #(0.5 / frequency(vc, vdd) * 1s);
      if (rail)
        ring = ~ring;
    end
  end

  // Shifter and driver invert, and OUT's rise, which times every period, follows the ring's fall t_out later.
  // Its fall is given the same delay, because it sets only the duty.
  always @(ring)
    clk <= #(t_out(vdd) * 1s) ~ring;

  // An oscillator enabled at time zero starts settled and running, as this model always has, so its OUT and
  // RDY run until the control block's own GATE takes over.
  // The rail goes down one delta after every process has started, so that the control block sees the reset.
  initial begin
    #0;
    rail = 1'b0;
    settled = 1'b0;
    #0;
    if (en === 1'b1) begin
      settled = 1'b1;
      rail = 1'b1;
    end
  end

  always @(posedge gate or negedge en)
    settled <= 1'b0;

  // Rail: each change of RUN cancels the one still pending.
  always @(run_n) begin
    rail_change++;
    if (!run_n)
      rail_up <= #(rail_start * 1s) rail_change;
    else
      rail_down <= #(rail_stop * 1s) rail_change;
  end

  always @(rail_up)
    if (rail_up == rail_change)
      rail = 1'b1;

  always @(rail_down)
    if (rail_down == rail_change)
      rail = 1'b0;

  // VRING-low detector
  assign rst_n = rail;

  safro_ctrl control (.clk(clk), .rst_n(rst_n), .en(en), .gate(gate), .rdy(ready), .run_n(run_n));

  assign out = clk && (gate || settled);
  assign rdy = ready || settled;

endmodule
