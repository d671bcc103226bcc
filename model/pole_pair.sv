// -----------------------------------------------------------------------------
// pole_pair.sv  Second-order low-pass section, exact fixed-step update
// -----------------------------------------------------------------------------

// H(s) = w0^2 / (s^2 + (w0 / q) s + w0^2), states y and dy = dy/dt:
//   d/dt [y dy] = A [y dy] + B x,  A = [0 1; -w0^2 -w0/q],  B = [0 w0^2]
// With x held over a step dt, the update [y dy] <= Phi [y dy] + Gamma x is
// exact for Phi = exp(A dt) and Gamma = A^-1 (Phi - I) B. With
// sigma = -w0 / (2 q) and A - sigma I = [w0/(2q) 1; -w0^2 -w0/(2q)],
//   Phi = exp(sigma dt) (c I + s (A - sigma I)),
// where c, s are cos and sin/wd of wd dt for q > 1/2 (wd^2 = w0^2 - sigma^2),
// cosh and sinh/mu for q < 1/2, and 1 and dt for q = 1/2.
module pole_pair (
    input  logic clk,
    input  real  f0_hz,
    input  real  q,
    input  real  dt_s,
    input  real  x,
    output real  y,
    output real  dy
);
    real w0, sigma, disc, root, c, s, e;
    real phi11, phi12, phi21, phi22, gamma1, gamma2;

    always @* begin
        w0    = 2.0 * 3.141592653589793 * f0_hz;
        sigma = -w0 / (2.0 * q);
        disc  = sigma * sigma - w0 * w0;
        if (disc < 0.0) begin
            root = $sqrt(-disc);
            c    = $cos(root * dt_s);
            s    = $sin(root * dt_s) / root;
        end else if (disc > 0.0) begin
            root = $sqrt(disc);
            c    = 0.5 * ($exp(root * dt_s) + $exp(-root * dt_s));
            s    = 0.5 * ($exp(root * dt_s) - $exp(-root * dt_s)) / root;
        end else begin
            c    = 1.0;
            s    = dt_s;
        end
        e      = $exp(sigma * dt_s);
        phi11  = e * (c - sigma * s);
        phi12  = e * s;
        phi21  = -e * s * w0 * w0;
        phi22  = e * (c + sigma * s);
        gamma1 = 1.0 - phi11;
        gamma2 = w0 * w0 * phi12;
    end

    initial begin
        y  = 0.0;
        dy = 0.0;
    end

    always @(posedge clk) begin
        y  <= phi11 * y + phi12 * dy + gamma1 * x;
        dy <= phi21 * y + phi22 * dy + gamma2 * x;
    end
endmodule
