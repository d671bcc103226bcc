// -----------------------------------------------------------------------------
// frontend_tb.sv  File-driven bench of the front-end model
// -----------------------------------------------------------------------------

`timescale 1fs / 1fs

// Plusargs: +params=FILE (name value a line), +input=FILE (PWL of the
// photocurrent, time in s and current in A a line), +output=FILE, +dt_ps,
// +stop_ns, +every=N to write every Nth step, and +trim_code and +fit_code
// (both 16 unless given).
module frontend_tb;
    localparam int COUNT = 22;

    string names [COUNT] = '{
        "rgc_gain_ohm", "rgc_zero_s", "rgc_out_hz", "rgc_f0_hz", "rgc_q",
        "shaper1_gain", "shaper1_zero_s", "shaper1_f0_hz", "shaper1_q",
        "shaper2_gain", "shaper2_zero_s", "shaper2_f0_hz", "shaper2_q",
        "gain_gain", "gain_f0_hz", "gain_q", "gain_pole_hz", "gain_limit_v",
        "buffer_gain", "buffer_zero_s", "buffer_hz", "loop_corner_hz"};
    real values [COUNT];
    int  seen   [COUNT];

    logic clk = 1'b0;
    int   trim_code = 16;
    int   fit_code  = 16;
    real  dt_s;
    real  current = 0.0;
    real  vout;

    real pwl_time [$];
    real pwl_value[$];
    int  segment = 0;

    frontend_model dut (
        .clk(clk), .dt_s(dt_s),
        .rgc_gain_ohm(values[0]), .rgc_zero_s(values[1]), .rgc_out_hz(values[2]),
        .rgc_f0_hz(values[3]), .rgc_q(values[4]),
        .shaper1_gain(values[5]), .shaper1_zero_s(values[6]),
        .shaper1_f0_hz(values[7]), .shaper1_q(values[8]),
        .shaper2_gain(values[9]), .shaper2_zero_s(values[10]),
        .shaper2_f0_hz(values[11]), .shaper2_q(values[12]),
        .gain_gain(values[13]), .gain_f0_hz(values[14]), .gain_q(values[15]),
        .gain_pole_hz(values[16]), .gain_limit_v(values[17]),
        .buffer_gain(values[18]), .buffer_zero_s(values[19]), .buffer_hz(values[20]),
        .loop_corner_hz(values[21]), .trim_code(trim_code), .fit_code(fit_code),
        .current(current), .vout(vout));

    // A pole frequency, a q or a limit must be positive, a gain must not be zero, and a
    // zero's time constant may take either sign or none.
    function automatic bit is_pole(string name);
        int n = name.len();
        return (n > 3 && name.substr(n - 3, n - 1) == "_hz")
            || (n > 2 && name.substr(n - 2, n - 1) == "_q")
            || (n > 2 && name.substr(n - 2, n - 1) == "_v");
    endfunction

    function automatic bit is_gain(string name);
        int n = name.len();
        return (n > 5 && name.substr(n - 5, n - 1) == "_gain") || name == "rgc_gain_ohm";
    endfunction

    // parameter file
    task automatic read_params(input string path);
        int    fd, count, index, number;
        string line, key, rest;
        real   value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            key = "";
            count = $sscanf(line, "%s %g %s", key, value, rest);
            if (count <= 0 || key.substr(0, 0) == "#") continue;
            if (count != 2)
                $fatal(1, "model: %s line %0d: expected 'name value'", path, number);
            index = -1;
            for (int k = 0; k < COUNT; k++)
                if (names[k] == key) index = k;
            if (index < 0)
                $fatal(1, "model: %s line %0d: unknown parameter %s", path, number, key);
            if (seen[index] != 0)
                $fatal(1, "model: %s line %0d: %s given twice", path, number, key);
            if (value != value || value > 1e30 || value < -1e30)
                $fatal(1, "model: %s line %0d: %s is not a finite number", path, number, key);
            values[index] = value;
            seen[index] = 1;
        end
        $fclose(fd);
        for (int k = 0; k < COUNT; k++) begin
            if (seen[k] == 0) $fatal(1, "model: %s lacks %s", path, names[k]);
            if (is_pole(names[k]) && values[k] <= 0.0)
                $fatal(1, "model: %s sets %s to %g, not above zero", path, names[k], values[k]);
            if (is_gain(names[k]) && values[k] == 0.0)
                $fatal(1, "model: %s sets %s to zero", path, names[k]);
        end
    endtask

    // photocurrent PWL
    task automatic read_input(input string path);
        int    fd, count, number;
        string line, rest;
        real   t, i;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "model: cannot open input file %s", path);
        number = 0;
        while ($fgets(line, fd) > 0) begin
            number++;
            count = $sscanf(line, "%g %g %s", t, i, rest);
            if (count <= 0) continue;
            if (count != 2)
                $fatal(1, "model: %s line %0d: expected 'time current'", path, number);
            if (pwl_time.size() > 0 && t <= pwl_time[$])
                $fatal(1, "model: %s line %0d: time does not increase", path, number);
            pwl_time.push_back(t);
            pwl_value.push_back(i);
        end
        $fclose(fd);
        if (pwl_time.size() < 2) $fatal(1, "model: %s has fewer than two points", path);
    endtask

    // PWL value at t, holding the ends; segment only moves forward
    function automatic real input_at(real t);
        if (t <= pwl_time[0]) return pwl_value[0];
        while (segment < pwl_time.size() - 2 && t > pwl_time[segment + 1]) segment++;
        if (t >= pwl_time[$]) return pwl_value[$];
        return pwl_value[segment] + (pwl_value[segment + 1] - pwl_value[segment])
               * (t - pwl_time[segment]) / (pwl_time[segment + 1] - pwl_time[segment]);
    endfunction

    initial begin
        string params_path, input_path, output_path;
        real   dt_ps, stop_ns;
        int    every, fd;
        longint steps, half_fs;

        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "model: no +params");
        if (!$value$plusargs("input=%s", input_path))   $fatal(1, "model: no +input");
        if (!$value$plusargs("output=%s", output_path)) $fatal(1, "model: no +output");
        if (!$value$plusargs("dt_ps=%g", dt_ps))        $fatal(1, "model: no +dt_ps");
        if (!$value$plusargs("stop_ns=%g", stop_ns))    $fatal(1, "model: no +stop_ns");
        if (!$value$plusargs("every=%d", every))        every = 1;
        if ($value$plusargs("trim_code=%d", trim_code) && (trim_code < 0 || trim_code > 31))
            $fatal(1, "model: trim_code %0d out of 0 to 31", trim_code);
        if ($value$plusargs("fit_code=%d", fit_code) && (fit_code < 0 || fit_code > 31))
            $fatal(1, "model: fit_code %0d out of 0 to 31", fit_code);
        if (dt_ps <= 0.0 || stop_ns <= 0.0 || every < 1) $fatal(1, "model: bad step or stop time");

        read_params(params_path);
        read_input(input_path);
        dt_s    = dt_ps * 1e-12;
        half_fs = longint'(dt_ps * 500.0);
        steps   = longint'(stop_ns * 1e3 / dt_ps);

        fd = $fopen(output_path, "w");
        if (fd == 0) $fatal(1, "model: cannot write %s", output_path);
        $fdisplay(fd, "time vout");

        // x[k-1] is held over step k, so it is taken at the step's middle
        for (longint k = 1; k <= steps; k++) begin
            current = input_at((k - 0.5) * dt_s);
            #(half_fs) clk = 1'b1;
            #(half_fs) clk = 1'b0;
            if (k % every == 0) $fdisplay(fd, "%.12e %.9e", k * dt_s, vout);
        end
        $fclose(fd);
        $display("model: %0d steps written to %s", steps, output_path);
        $finish;
    end
endmodule
