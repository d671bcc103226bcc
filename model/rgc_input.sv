// -----------------------------------------------------------------------------
// rgc_input.sv  RGC input stage, transimpedance
// -----------------------------------------------------------------------------

// Zt(s) = R (1 + s tz) / ((1 + s/w_out) (1 + s/(w0 q) + s^2/w0^2))
// The pair is the input node inside the booster loop and moves with Cpd, the
// real pole is the output node, and tz is the feedforward through the
// cascode's gate-source capacitance. Input in A, output in V (sig - rep).
module rgc_input (
    input  logic clk,
    input  real  dt_s,
    input  real  gain_ohm,
    input  real  zero_s,
    input  real  out_hz,
    input  real  f0_hz,
    input  real  q,
    input  real  current,
    output real  y
);
    real output_node, input_node, slope;

    real_pole output_pole (.clk(clk), .f_hz(out_hz), .dt_s(dt_s),
                           .x(gain_ohm * current), .y(output_node));
    pole_pair input_pair  (.clk(clk), .f0_hz(f0_hz), .q(q), .dt_s(dt_s),
                           .x(output_node), .y(input_node), .dy(slope));

    assign y = input_node + zero_s * slope;
endmodule
