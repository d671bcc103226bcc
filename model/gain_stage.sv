// -----------------------------------------------------------------------------
// gain_stage.sv  Two-stage differential gain, three real poles
// -----------------------------------------------------------------------------

// y = P3(s) K VL tanh(P12(s) x / VL),
//   P12(s) = 1 / (1 + s/(w0 q) + s^2/w0^2),  P3(s) = 1 / (1 + s/w3)
// The two stage poles form the section (real for q <= 1/2), the third is the
// load of the next block. The second pair carries the larger swing and
// limits first, so the limit acts behind the section; VL is referred to the
// input as the DC transfer gives it.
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
    real stages, limited, unused_slope;

    pole_pair section (.clk(clk), .f0_hz(f0_hz), .q(q), .dt_s(dt_s),
                       .x(x), .y(stages), .dy(unused_slope));

    assign limited = gain * limit_v * $tanh(stages / limit_v);

    real_pole third   (.clk(clk), .f_hz(pole_hz), .dt_s(dt_s), .x(limited), .y(y));
endmodule
