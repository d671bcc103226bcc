// -----------------------------------------------------------------------------
// taucal_top.sv  Calibration logic with its clock receiver and gate
// -----------------------------------------------------------------------------

// The receiver and the gate are kit cells, instantiated by name, so that the
// only switching node during data is the receiver's input.
module taucal_top #(
    parameter integer WINDOW       = 2048,
    parameter integer TARGET       = 316,
    parameter integer START        = 2500,
    parameter integer PROOF_WINDOW = 512,
    parameter integer PROOF_FLOOR  = 32,
    parameter integer PROOF_TRIES  = 24
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       trim_force,
    input  logic [4:0] trim_in,
    input  logic       osc,
    output logic [4:0] trim_out,
    output logic       cal_done,
    output logic       cal_error,
    output logic       osc_en
);
    logic clk_rx;
    logic clk_en;
    logic gclk;

    sg13g2_buf_1 receiver (
        .A (clk_ref),
        .X (clk_rx)
    );

    sg13g2_lgcp_1 clock_gate (
        .CLK  (clk_rx),
        .GATE (clk_en),
        .GCLK (gclk)
    );

    taucal #(
        .WINDOW       (WINDOW),
        .TARGET       (TARGET),
        .START        (START),
        .PROOF_WINDOW (PROOF_WINDOW),
        .PROOF_FLOOR  (PROOF_FLOOR),
        .PROOF_TRIES  (PROOF_TRIES)
    ) calibration (
        .clk        (gclk),
        .rst_n      (rst_n),
        .trim_force (trim_force),
        .trim_in    (trim_in),
        .osc        (osc),
        .trim_out   (trim_out),
        .cal_done   (cal_done),
        .cal_error  (cal_error),
        .osc_en     (osc_en),
        .clk_en     (clk_en)
    );
endmodule
