// -----------------------------------------------------------------------------
// offset_loop.sv  Offset loop, closed-loop high-pass corner
// -----------------------------------------------------------------------------

// The integrating loop around the chain leaves H(s) = s / (s + w_c): the
// output minus its own low-passed copy.
module offset_loop (
    input  logic clk,
    input  real  dt_s,
    input  real  corner_hz,
    input  real  x,
    output real  y
);
    real held;
    real baseline;

    real_pole integrator (.clk(clk), .f_hz(corner_hz), .dt_s(dt_s), .x(x), .y(baseline));

    initial held = 0.0;

    always @(posedge clk) held <= x;

    assign y = held - baseline;
endmodule
