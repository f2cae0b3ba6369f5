// SAFRO real-number model
//
// The ring toggles every half period of f(vc, vdd) = f_ring(vc) (1 + k_rail (VRING(vc, vdd) - VRING0)), where
// f_ring is the ring's frequency referred to the tt rail VRING0 and VRING is the follower's rail under the ring's
// own load. Each ring toggle reaches OUT, inverted, after the shifter and driver's delay t_out(vdd), which is what
// moves an edge under supply ripple. The fitted numbers are set by safro_vco_params.svh, which the model bench
// writes into its run folder at each corner.

`timescale 1ps / 1fs

module safro_vco (
  input var real vc,
  input var real vdd,
  output logic out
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
      if (!(frequency(vc, vdd) > 0.0))
        $fatal(1, "safro_vco: no frequency at vc = %f V, vdd = %f V", vc, vdd);
      #(0.5 / frequency(vc, vdd) * 1s) ring = ~ring;
    end
  end

  // Shifter and driver invert, and OUT's rise, which times every period, follows the ring's fall t_out later.
  // Its fall is given the same delay, because it sets only the duty.
  always @(ring)
    out <= #(t_out(vdd) * 1s) ~ring;

endmodule
