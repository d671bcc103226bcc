// -----------------------------------------------------------------------------
// taucal_reset_tb.sv  Unknown outputs after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Every output, and the gate enable, must be known one reference cycle after
// rst_n falls and after it rises, and on every cycle after that until the
// gate closes. An X or Z bit is counted with !==, so it can never pass.
module taucal_reset_tb;
    localparam real CLOCK_NS = 8.0;

    logic       clk_ref    = 1'b0;
    logic       rst_n      = 1'b1;
    logic       trim_force = 1'b0;
    logic [4:0] trim_in    = 5'd9;
    logic       osc        = 1'b0;

    logic [4:0] trim_out;
    logic       cal_done;
    logic       cal_error;
    logic       osc_en;

    always #(CLOCK_NS / 2.0) clk_ref = ~clk_ref;
    always #(25.0) osc = osc_en ? ~osc : 1'b0;

    // Short windows, so that a whole sequence fits in a few microseconds
    taucal_top #(
        .WINDOW       (64),
        .TARGET       (10),
        .START        (16),
        .PROOF_WINDOW (16),
        .PROOF_FLOOR  (1),
        .PROOF_TRIES  (2)
    ) dut (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .trim_force (trim_force),
        .trim_in    (trim_in),
        .osc        (osc),
        .trim_out   (trim_out),
        .cal_done   (cal_done),
        .cal_error  (cal_error),
        .osc_en     (osc_en)
    );

    integer unknown_outputs = 0;
    integer checks          = 0;

    task automatic check(input string when);
        logic [9:0] outputs;
        integer     bits;
        outputs = {trim_out, cal_done, cal_error, osc_en, dut.clk_en, dut.gclk};
        bits    = 0;
        for (int i = 0; i < 10; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bits++;
        checks = checks + 1;
        unknown_outputs = unknown_outputs + bits;
        if (bits != 0)
            $display("unknown at %s: trim_out %b cal_done %b cal_error %b osc_en %b clk_en %b gclk %b",
                     when, trim_out, cal_done, cal_error, osc_en, dut.clk_en, dut.gclk);
    endtask

    // One reference cycle after each reset edge, then each cycle until the gate has closed
    task automatic reset_cycle(input string name, input logic force_level);
        trim_force = force_level;
        @(negedge clk_ref) rst_n = 1'b0;
        repeat (1) @(posedge clk_ref);
        #(1.0) check({name, " one cycle into reset"});
        repeat (3) @(posedge clk_ref);
        #(1.0) rst_n = 1'b1;
        @(posedge clk_ref);
        #(1.0) check({name, " one cycle after reset"});
        repeat (600) begin
            @(posedge clk_ref);
            #(1.0) check({name, " after reset"});
        end
    endtask

    initial begin
        // from power-up, every register unknown
        #(3.0);
        reset_cycle("power-up", 1'b0);
        reset_cycle("calibrating", 1'b0);
        reset_cycle("forced", 1'b1);
        trim_in = 5'd22;
        reset_cycle("forced again", 1'b1);
        reset_cycle("released", 1'b0);

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        // +figures ends without an error, so that signoff reads the count
        if (unknown_outputs != 0 && !$test$plusargs("figures"))
            $fatal(1, "taucal_reset_tb: %0d unknown output bits", unknown_outputs);
        $finish;
    end
endmodule
