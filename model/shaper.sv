// -----------------------------------------------------------------------------
// shaper.sv  Active-feedback shaping stage, one complex pair
// -----------------------------------------------------------------------------

// H(s) = K (1 + s tz) / (1 + s/(w0 q) + s^2/w0^2)
// tz is negative: the input devices' gate-drain capacitance feeds forward
// and leaves a right-half-plane zero far above the pair.
module shaper (
    input  logic clk,
    input  real  dt_s,
    input  real  gain,
    input  real  zero_s,
    input  real  f0_hz,
    input  real  q,
    input  real  x,
    output real  y
);
    real pair_out, slope;

    pole_pair pair (.clk(clk), .f0_hz(f0_hz), .q(q), .dt_s(dt_s),
                    .x(gain * x), .y(pair_out), .dy(slope));

    assign y = pair_out + zero_s * slope;
endmodule
