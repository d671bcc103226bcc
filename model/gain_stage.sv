// -----------------------------------------------------------------------------
// gain_stage.sv  Two-stage differential gain, three real poles
// -----------------------------------------------------------------------------

// y = H(s) VL tanh(x / VL),  H(s) = K / ((1 + s/(w0 q) + s^2/w0^2) (1 + s/w3))
// The two stage poles form the section (real for q <= 1/2), the third is the
// load of the next block. Its pairs are not degenerated, so the stage limits
// first; one tanh at its input stands for both pairs.
module gain_stage (
    input  logic clk,
    input  real  dt_s,
    input  real  gain,
    input  real  f0_hz,
    input  real  q,
    input  real  pole_hz,
    input  real  limit_v,
    input  real  x,
    output real  y
);
    real limited, stages, unused_slope;

    assign limited = limit_v * $tanh(x / limit_v);

    pole_pair section (.clk(clk), .f0_hz(f0_hz), .q(q), .dt_s(dt_s),
                       .x(gain * limited), .y(stages), .dy(unused_slope));
    real_pole third   (.clk(clk), .f_hz(pole_hz), .dt_s(dt_s), .x(stages), .y(y));
endmodule
