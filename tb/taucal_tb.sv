// -----------------------------------------------------------------------------
// taucal_tb.sv  Self-checking bench of the calibration sequence
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module taucal_tb;
    localparam integer WINDOW = 2048;
    localparam integer TARGET = 316;
    localparam real    T0_NS  = 50.0;
    localparam real    STEP   = 0.016;
    localparam real    LIMIT  = 300.0e3;

    // ------------------------------------------------------------ stimulus
    real        clock_ns   = 8.0;
    real        rc         = 1.0;
    real        late_ns    = 0.0;
    real        released   = 0.0;
    logic       dead       = 1'b0;
    logic       clock_on   = 1'b1;
    logic       clk_ref    = 1'b0;
    logic       rst_n      = 1'b0;
    logic       trim_force = 1'b0;
    logic [4:0] trim_in    = 5'd0;
    logic       alive      = 1'b0;

    logic [4:0] trim_out;
    logic       cal_done;
    logic       cal_error;
    logic       osc_en;
    logic       osc;

    always #(clock_ns / 2.0) clk_ref = clock_on ? ~clk_ref : 1'b0;

    // References present from late_ns after the release of reset
    always @(posedge clk_ref)
        alive <= !dead && (late_ns == 0.0 || (rst_n && $realtime - released >= late_ns));

    taucal_osc oscillator (
        .en    (osc_en),
        .alive (alive),
        .code  (trim_out),
        .t0_ns (T0_NS),
        .rc    (rc),
        .osc   (osc)
    );

    taucal_top dut (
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

    // ------------------------------------------------------------ monitors
    integer gclk_edges  = 0;
    integer osc_starts  = 0;

    always @(posedge dut.gclk) gclk_edges  = gclk_edges + 1;
    always @(posedge osc_en)   osc_starts  = osc_starts + 1;

    // ------------------------------------------------------------ bookkeeping
    integer failures = 0;
    integer cases    = 0;
    real    cal_time;

    task automatic verdict(input string name, input logic ok, input string detail);
        cases = cases + 1;
        if (!ok) failures = failures + 1;
        $display("case %-22s %s  %s", name, ok ? "pass" : "FAIL", detail);
    endtask

    function automatic real ideal_code(input real clock, input real factor);
        return 16.0 + ((WINDOW * clock / TARGET) / (T0_NS * factor) - 1.0) / STEP;
    endfunction

    function automatic logic near(input logic [4:0] code, input real ideal);
        real distance;
        distance = $itor(code) - ideal;
        return (distance <= 1.0) && (distance >= -1.0);
    endfunction

    // Resets, releases, and waits for cal_done or cal_error (or 400 us).
    task automatic calibrate;
        rst_n = 1'b0;
        repeat (4) @(posedge clk_ref);
        #1 rst_n = 1'b1;
        released = $realtime;
        fork : wait_result
            wait (cal_done === 1'b1 || cal_error === 1'b1);
            #(400.0e3);
        join_any
        disable wait_result;
        cal_time = $realtime - released;
        repeat (8) @(posedge clk_ref);
    endtask

    // Gate closed and oscillator off: no gated edge over 2 us.
    function automatic logic quiet(input integer edges_before);
        return (gclk_edges == edges_before) && (osc_en === 1'b0);
    endfunction

    task automatic check_quiet(output logic ok);
        integer edges_at;
        edges_at = gclk_edges;
        #(2000.0);
        ok = quiet(edges_at);
    endtask

    task automatic expect_code(input string name, input real factor, input real clock,
                               input real late);
        logic  ok;
        logic  stopped;
        real   ideal;
        string detail;
        clock_ns   = clock;
        rc         = factor;
        dead       = 1'b0;
        late_ns    = late;
        calibrate();
        late_ns    = 0.0;
        ideal = ideal_code(clock, factor);
        check_quiet(stopped);
        ok = cal_done === 1'b1 && cal_error === 1'b0 && near(trim_out, ideal) &&
             trim_out != 5'd0 && trim_out != 5'd31 && cal_time <= LIMIT && stopped;
        $sformat(detail, "code %0d ideal %.2f done %b error %b time %.1f us stopped %b",
                 trim_out, ideal, cal_done, cal_error, cal_time / 1.0e3, stopped);
        verdict(name, ok, detail);
    endtask

    task automatic expect_error(input string name);
        logic  ok;
        logic  stopped;
        string detail;
        calibrate();
        check_quiet(stopped);
        ok = cal_error === 1'b1 && cal_done === 1'b0 && trim_out === 5'd16 &&
             cal_time <= LIMIT && stopped;
        $sformat(detail, "code %0d done %b error %b time %.1f us stopped %b",
                 trim_out, cal_done, cal_error, cal_time / 1.0e3, stopped);
        verdict(name, ok, detail);
    endtask

    // A wrong reference clock: the code that its counts call for, or the
    // middle code with cal_error; never an end stop with cal_done.
    task automatic expect_plausible(input string name, input real factor, input real clock);
        logic  ok;
        logic  stopped;
        real   ideal;
        string detail;
        string outcome;
        clock_ns   = clock;
        rc         = factor;
        dead       = 1'b0;
        calibrate();
        ideal = ideal_code(clock, factor);
        check_quiet(stopped);
        if (cal_done === 1'b1 && cal_error === 1'b0)
            ok = near(trim_out, ideal) && trim_out != 5'd0 && trim_out != 5'd31;
        else if (cal_error === 1'b1 && cal_done === 1'b0)
            ok = trim_out === 5'd16;
        else
            ok = 1'b0;
        ok = ok && cal_time <= LIMIT && stopped;
        outcome = cal_done === 1'b1 ? "calibrated" : "refused";
        $sformat(detail, "%s code %0d ideal %.2f done %b error %b time %.1f us",
                 outcome, trim_out, ideal, cal_done, cal_error, cal_time / 1.0e3);
        verdict(name, ok, detail);
    endtask

    // ------------------------------------------------------------ cases
    initial begin
        // corners at 125 MHz
        expect_code("rc_0.86",          0.86, 8.0, 0.0);
        expect_code("rc_1.00",          1.00, 8.0, 0.0);
        expect_code("rc_1.16",          1.16, 8.0, 0.0);

        // dead oscillator
        clock_ns = 8.0;
        rc       = 1.0;
        dead     = 1'b1;
        expect_error("dead_oscillator");
        dead     = 1'b0;

        // wrong reference clocks
        expect_plausible("clock_100_rc_0.86",    0.86, 10.0);
        expect_plausible("clock_100_rc_1.00",    1.00, 10.0);
        expect_plausible("clock_100_rc_1.16",    1.16, 10.0);
        expect_plausible("clock_156_rc_0.86",    0.86, 6.4);
        expect_plausible("clock_156_rc_1.00",    1.00, 6.4);
        expect_plausible("clock_156_rc_1.16",    1.16, 6.4);

        // references late after reset
        expect_code("late_50us_rc_1.00",  1.00, 8.0, 50.0e3);
        expect_code("late_50us_rc_1.16",  1.16, 8.0, 50.0e3);
        expect_code("late_100us_rc_1.16", 1.16, 8.0, 100.0e3);

        clock_absent();
        reset_during_calibration();
        reset_after_done();
        override();

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        // +figures ends without an error, so that signoff reads the count
        if (failures != 0 && !$test$plusargs("figures")) $fatal(1, "taucal_tb: %0d failures", failures);
        $finish;
    end

    // No reference clock: the reset values stay, with the oscillator off.
    task automatic clock_absent;
        integer starts;
        logic   ok;
        string  detail;
        clock_on = 1'b0;
        starts   = osc_starts;
        rst_n    = 1'b0;
        #(100.0);
        rst_n    = 1'b1;
        #(400.0e3);
        ok = trim_out === 5'd16 && cal_done === 1'b0 && cal_error === 1'b0 &&
             osc_en === 1'b0 && osc_starts == starts;
        $sformat(detail, "code %0d done %b error %b osc_en %b", trim_out, cal_done, cal_error, osc_en);
        verdict("clock_absent", ok, detail);
        clock_on = 1'b1;
    endtask

    // Reset at 80 us into a calibration at rc 0.86, then a whole one at 1.16.
    task automatic reset_during_calibration;
        logic  held;
        string detail;
        clock_ns = 8.0;
        rc       = 0.86;
        rst_n    = 1'b0;
        repeat (4) @(posedge clk_ref);
        #1 rst_n = 1'b1;
        #(80.0e3);
        rst_n = 1'b0;
        @(posedge clk_ref);
        #1;
        held = trim_out === 5'd16 && cal_done === 1'b0 && cal_error === 1'b0 &&
               osc_en === 1'b0 && dut.clk_en === 1'b1;
        $sformat(detail, "in reset: code %0d done %b error %b osc_en %b clk_en %b",
                 trim_out, cal_done, cal_error, osc_en, dut.clk_en);
        verdict("reset_mid_held", held, detail);
        #(1000.0);
        expect_code("reset_mid_recalibrate", 1.16, 8.0, 0.0);
    endtask

    // Reset after done reopens the gate and calibrates again.
    task automatic reset_after_done;
        integer edges_at;
        logic   reopened;
        string  detail;
        expect_code("before_second_reset", 1.00, 8.0, 0.0);
        edges_at = gclk_edges;
        rst_n  = 1'b0;
        repeat (10) @(posedge clk_ref);
        reopened = gclk_edges - edges_at >= 8;
        $sformat(detail, "gated edges in reset %0d", gclk_edges - edges_at);
        verdict("reset_reopens_gate", reopened, detail);
        expect_code("after_second_reset", 0.86, 8.0, 0.0);
    endtask

    // With trim_force high the code is trim_in and the oscillator never starts.
    task automatic override;
        integer starts;
        logic   ok;
        logic   stopped;
        string  detail;
        clock_ns   = 8.0;
        rc         = 1.0;
        trim_force = 1'b1;
        trim_in    = 5'd5;
        starts     = osc_starts;
        rst_n      = 1'b0;
        repeat (4) @(posedge clk_ref);
        #1 rst_n = 1'b1;
        #(300.0e3);
        check_quiet(stopped);
        ok = trim_out === 5'd5 && cal_done === 1'b0 && cal_error === 1'b0 &&
             osc_starts == starts && stopped;
        trim_in = 5'd27;
        #1;
        ok = ok && trim_out === 5'd27;
        $sformat(detail, "code %0d after trim_in 27, done %b error %b oscillator starts %0d stopped %b",
                 trim_out, cal_done, cal_error, osc_starts - starts, stopped);
        verdict("override", ok, detail);
        trim_force = 1'b0;
    endtask
endmodule
