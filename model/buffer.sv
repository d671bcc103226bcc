// -----------------------------------------------------------------------------
// buffer.sv  Source-follower output buffer
// -----------------------------------------------------------------------------

// H(s) = K (1 + s tz) / (1 + s/w) = K (w tz + (1 - w tz) / (1 + s/w))
// K is below 1 from the body effect; tz is the feedforward through Cgs.
module buffer (
    input  logic clk,
    input  real  dt_s,
    input  real  gain,
    input  real  zero_s,
    input  real  f_hz,
    input  real  x,
    output real  y
);
    real direct, held, lagged;

    real_pole pole (.clk(clk), .f_hz(f_hz), .dt_s(dt_s), .x(x), .y(lagged));

    always @* direct = 2.0 * 3.141592653589793 * f_hz * zero_s;

    initial held = 0.0;

    always @(posedge clk) held <= x;

    assign y = gain * (direct * held + (1.0 - direct) * lagged);
endmodule
