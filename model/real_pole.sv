// -----------------------------------------------------------------------------
// real_pole.sv  One real pole, exact fixed-step update
// -----------------------------------------------------------------------------

// H(s) = 1 / (1 + s / (2 pi f_hz)). The input is held over each step, so
// y[n+1] = a y[n] + (1 - a) x[n] with a = exp(-dt / tau) is exact.
module real_pole (
    input  logic clk,
    input  real  f_hz,
    input  real  dt_s,
    input  real  x,
    output real  y
);
    real a;

    always @* a = $exp(-2.0 * 3.141592653589793 * f_hz * dt_s);

    initial y = 0.0;

    always @(posedge clk) y <= a * y + (1.0 - a) * x;
endmodule
