// -----------------------------------------------------------------------------
// model_step_tb.sv  Unit-step responses of the model's primitives
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

// Plusargs: +f_hz, +q, +zero_s, +dt_ps, +steps. Writes one line a step:
// time, real pole, pair, pair slope, shaper, buffer, offset loop.
module model_step_tb;
    logic clk = 1'b0;
    real  f_hz, q, zero_s, dt_ps, dt_s;
    real  x = 0.0;
    real  pole_out, pair_out, pair_slope, shaper_out, buffer_out, loop_out;
    int   steps;

    real_pole   pole   (.clk(clk), .f_hz(f_hz), .dt_s(dt_s), .x(x), .y(pole_out));
    pole_pair   pair   (.clk(clk), .f0_hz(f_hz), .q(q), .dt_s(dt_s), .x(x),
                        .y(pair_out), .dy(pair_slope));
    shaper      stage  (.clk(clk), .dt_s(dt_s), .gain(1.0), .zero_s(zero_s),
                        .f0_hz(f_hz), .q(q), .x(x), .y(shaper_out));
    buffer      follow (.clk(clk), .dt_s(dt_s), .gain(1.0), .zero_s(zero_s),
                        .f_hz(f_hz), .x(x), .y(buffer_out));
    offset_loop loop   (.clk(clk), .dt_s(dt_s), .corner_hz(f_hz), .x(x), .y(loop_out));

    initial begin
        longint half_fs;
        if (!$value$plusargs("f_hz=%g", f_hz))     $fatal(1, "no +f_hz");
        if (!$value$plusargs("q=%g", q))           $fatal(1, "no +q");
        if (!$value$plusargs("zero_s=%g", zero_s)) $fatal(1, "no +zero_s");
        if (!$value$plusargs("dt_ps=%g", dt_ps))   $fatal(1, "no +dt_ps");
        if (!$value$plusargs("steps=%d", steps))   $fatal(1, "no +steps");
        dt_s = dt_ps * 1e-12;
        half_fs = longint'(dt_ps * 500.0);
        x = 1.0;
        for (int k = 1; k <= steps; k++) begin
            #(half_fs) clk = 1'b1;
            #(half_fs) clk = 1'b0;
            $display("%.12e %.15e %.15e %.15e %.15e %.15e %.15e", k * dt_s,
                     pole_out, pair_out, pair_slope, shaper_out, buffer_out, loop_out);
        end
        $finish;
    end
endmodule
