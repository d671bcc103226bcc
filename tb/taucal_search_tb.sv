// -----------------------------------------------------------------------------
// taucal_search_tb.sv  Calibration on oscillator periods from a file
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// +periods=FILE holds lines "code period_ns" (simulated on transistors); a
// line starting with # is a comment. When the logic enables the oscillator
// at a code that the file lacks, the bench prints need_code and stops, so
// that the caller can simulate that code and run again.
module taucal_search_tb;
    parameter real    CLOCK_NS = 8.0;
    parameter real    LIMIT_NS = 1.0e6;

    logic       clk_ref    = 1'b0;
    logic       rst_n      = 1'b0;
    logic [4:0] trim_out;
    logic       cal_done;
    logic       cal_error;
    logic       osc_en;
    logic       osc        = 1'b0;

    real        period_ns [0:31];
    logic       known     [0:31];
    real        released;

    always #(CLOCK_NS / 2.0) clk_ref = ~clk_ref;

    taucal_top dut (
        .clk_ref    (clk_ref),
        .rst_n      (rst_n),
        .trim_force (1'b0),
        .trim_in    (5'd0),
        .osc        (osc),
        .trim_out   (trim_out),
        .cal_done   (cal_done),
        .cal_error  (cal_error),
        .osc_en     (osc_en)
    );

    // ------------------------------------------------------------ period file
    task automatic read_periods;
        string  name;
        string  line;
        integer file;
        integer number;
        integer code;
        integer fields;
        real    period;
        string  rest;
        for (int i = 0; i < 32; i++) known[i] = 1'b0;
        if (!$value$plusargs("periods=%s", name)) $fatal(1, "no +periods=FILE");
        file = $fopen(name, "r");
        if (file == 0) $fatal(1, "cannot open %s", name);
        number = 0;
        while ($fgets(line, file) != 0) begin
            number++;
            if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#") continue;
            rest   = "";
            fields = $sscanf(line, "%d %f %s", code, period, rest);
            if (fields != 2)
                $fatal(1, "%s:%0d: expected 'code period_ns', got '%s'", name, number, line);
            if (code < 0 || code > 31)
                $fatal(1, "%s:%0d: code %0d out of 0..31", name, number, code);
            if (!(period > 0.0))
                $fatal(1, "%s:%0d: period %f not positive", name, number, period);
            if (known[code])
                $fatal(1, "%s:%0d: code %0d given twice", name, number, code);
            period_ns[code] = period;
            known[code]     = 1'b1;
        end
        $fclose(file);
    endtask

    // ------------------------------------------------------------ oscillator
    always begin
        wait (osc_en === 1'b1);
        if (trim_out === 5'bx || !known[trim_out]) begin
            $display("need_code = %0d", trim_out);
            $finish;
        end
        #(period_ns[trim_out] / 2.0);
        osc = osc_en ? ~osc : 1'b0;
    end

    always @(negedge osc_en) osc = 1'b0;

    // ------------------------------------------------------------ run
    initial begin
        read_periods();
        repeat (4) @(posedge clk_ref);
        #1 rst_n = 1'b1;
        released = $realtime;
        fork : wait_result
            wait (cal_done === 1'b1 || cal_error === 1'b1);
            #(LIMIT_NS) $fatal(1, "no result within %.0f us", LIMIT_NS / 1.0e3);
        join_any
        disable wait_result;
        $display("code = %0d", trim_out);
        $display("cal_done = %0d", cal_done);
        $display("cal_error = %0d", cal_error);
        $display("final_count = %0d", dut.calibration.count);
        $display("cal_time_us = %.3f", ($realtime - released) / 1.0e3);
        $finish;
    end
endmodule
