// -----------------------------------------------------------------------------
// frontend_model.sv  Real-number model of the front-end chain
// -----------------------------------------------------------------------------

// Photocurrent in A to the differential output in V. Each block holds its
// input over a step, so every state adds one step of delay.
module frontend_model (
    input  logic clk,
    input  real  dt_s,

    // RGC input stage
    input  real  rgc_gain_ohm,
    input  real  rgc_zero_s,
    input  real  rgc_out_hz,
    input  real  rgc_f0_hz,
    input  real  rgc_q,

    // shaping network
    input  real  shaper1_gain,
    input  real  shaper1_zero_s,
    input  real  shaper1_f0_hz,
    input  real  shaper1_q,
    input  real  shaper2_gain,
    input  real  shaper2_zero_s,
    input  real  shaper2_f0_hz,
    input  real  shaper2_q,

    // gain stage and buffer
    input  real  gain_gain,
    input  real  gain_f0_hz,
    input  real  gain_q,
    input  real  gain_pole_hz,
    input  real  gain_limit_v,
    input  real  buffer_gain,
    input  real  buffer_zero_s,
    input  real  buffer_hz,

    // offset loop
    input  real  loop_corner_hz,

    // trim code in use and the code at which the blocks were fitted
    input  int   trim_code,
    input  int   fit_code,

    input  real  current,
    output real  vout
);
    real rgc_out, shaper1_out, shaper2_out, gain_out, buffer_out;

    // The model scales every shaping time constant, the RGC output's
    // included, by 1 + 0.016 (code - 16), the banks' law of node
    // capacitance; the RGC input pair, the zeros and the buffer are not
    // trimmed. The circuit's time constants move less a code (shaper1 about
    // 1.27 %) and its RGC output is not trimmed, so away from code 16 the
    // model is not compared with the transistors.
    real tau_ratio;
    assign tau_ratio = (1.0 + 0.016 * (trim_code - 16)) / (1.0 + 0.016 * (fit_code - 16));

    rgc_input   rgc     (.clk(clk), .dt_s(dt_s), .gain_ohm(rgc_gain_ohm),
                         .zero_s(rgc_zero_s), .out_hz(rgc_out_hz / tau_ratio),
                         .f0_hz(rgc_f0_hz), .q(rgc_q),
                         .current(current), .y(rgc_out));
    shaper      shaper1 (.clk(clk), .dt_s(dt_s), .gain(shaper1_gain),
                         .zero_s(shaper1_zero_s), .f0_hz(shaper1_f0_hz / tau_ratio),
                         .q(shaper1_q), .x(rgc_out), .y(shaper1_out));
    shaper      shaper2 (.clk(clk), .dt_s(dt_s), .gain(shaper2_gain),
                         .zero_s(shaper2_zero_s), .f0_hz(shaper2_f0_hz / tau_ratio),
                         .q(shaper2_q), .x(shaper1_out), .y(shaper2_out));
    gain_stage  gain    (.clk(clk), .dt_s(dt_s), .gain(gain_gain),
                         .f0_hz(gain_f0_hz / tau_ratio), .q(gain_q),
                         .pole_hz(gain_pole_hz / tau_ratio),
                         .limit_v(gain_limit_v),
                         .x(shaper2_out), .y(gain_out));
    buffer      buffer  (.clk(clk), .dt_s(dt_s), .gain(buffer_gain),
                         .zero_s(buffer_zero_s), .f_hz(buffer_hz),
                         .x(gain_out), .y(buffer_out));
    offset_loop loop    (.clk(clk), .dt_s(dt_s), .corner_hz(loop_corner_hz),
                         .x(buffer_out), .y(vout));
endmodule
