// -----------------------------------------------------------------------------
// taucal.sv  Shaping time-constant calibration against the reference clock
// -----------------------------------------------------------------------------

// TARGET is the count of WINDOW cycles of 8 ns at the replica period where the
// trim search at tt found the best ratio rows: 52.4 ns, between codes 18 and
// 19, about 3 % above the middle code's R*C, not at it.
module taucal #(
    parameter integer WINDOW       = 2048,
    parameter integer TARGET       = 316,
    parameter integer START        = 2500,
    parameter integer PROOF_WINDOW = 512,
    parameter integer PROOF_FLOOR  = 32,
    parameter integer PROOF_TRIES  = 24
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_force,
    input  logic [4:0] trim_in,
    input  logic       osc,
    output logic [4:0] trim_out,
    output logic       cal_done,
    output logic       cal_error,
    output logic       osc_en,
    output logic       clk_en
);
    // ------------------------------------------------------------ sizes
    localparam integer LONGEST     = (START > WINDOW) ? START : WINDOW;
    localparam integer TIMER_BITS  = $clog2(LONGEST);
    localparam integer COUNT_BITS  = $clog2(WINDOW / 2 + 1);
    localparam integer TRIES_BITS  = $clog2(PROOF_TRIES + 1);

    // Half a step (0.8 %) and one step (1.6 %) of the target, in counts
    localparam integer HALF_STEP   = (TARGET * 8 + 500) / 1000;
    localparam integer STEP        = (TARGET * 16 + 500) / 1000;
    localparam integer KEEP_FLOOR  = TARGET - HALF_STEP;

    localparam logic [4:0] MIDDLE  = 5'd16;

    localparam logic [2:0] S_START  = 3'd0,
                           S_PROOF  = 3'd1,
                           S_TRIAL  = 3'd2,
                           S_FINAL  = 3'd3,
                           S_DONE   = 3'd4,
                           S_ERROR  = 3'd5,
                           S_FORCED = 3'd6;

    // ------------------------------------------------------------ reset and override synchronisers
    logic [1:0] reset_pipe;
    logic [1:0] force_pipe;
    logic       reset_n;
    logic       forced;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_pipe <= 2'b00;
            force_pipe <= 2'b11;
        end else begin
            reset_pipe <= {reset_pipe[0], 1'b1};
            force_pipe <= {force_pipe[0], trim_force};
        end

    assign reset_n = reset_pipe[1];
    assign forced  = force_pipe[1];

    // ------------------------------------------------------------ oscillator edges
    logic [2:0] osc_pipe;
    logic       osc_rise;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) osc_pipe <= 3'b000;
        else          osc_pipe <= {osc_pipe[1:0], osc};

    assign osc_rise = osc_pipe[1] & ~osc_pipe[2];

    // ------------------------------------------------------------ state and decisions
    logic [2:0]            state;
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] count;
    logic [TRIES_BITS-1:0] tries;
    logic [4:0]            code;
    logic [4:0]            mask;

    // The edge of the last cycle of a window belongs to that window.
    logic [COUNT_BITS-1:0] total;
    logic                  window_end;
    logic                  too_large;
    logic                  off_target;
    logic                  end_stop;
    logic                  counting;

    assign total      = count + COUNT_BITS'(osc_rise);
    assign window_end = (timer == '0);
    assign too_large  = total < COUNT_BITS'(KEEP_FLOOR);
    assign off_target = (total > COUNT_BITS'(TARGET + STEP)) ||
                        (total < COUNT_BITS'(TARGET - STEP));
    assign end_stop   = (code == 5'd0) || (code == 5'd31);
    assign counting   = (state == S_START) || (state == S_PROOF) ||
                        (state == S_TRIAL) || (state == S_FINAL);

    // ------------------------------------------------------------ window timer and count
    logic proof_passed;

    assign proof_passed = total > COUNT_BITS'(PROOF_FLOOR);

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            timer <= TIMER_BITS'(START - 1);
        else if (!window_end)
            timer <= timer - 1'b1;
        else case (state)
            S_START: timer <= TIMER_BITS'(PROOF_WINDOW - 1);
            S_PROOF: timer <= proof_passed ? TIMER_BITS'(WINDOW - 1) : TIMER_BITS'(PROOF_WINDOW - 1);
            S_TRIAL: timer <= TIMER_BITS'(WINDOW - 1);
            default: timer <= timer;
        endcase

    // The final window's count is held once the sequence ends.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)
            count <= '0;
        else if (counting)
            count <= (window_end && state != S_FINAL) ? '0 : total;

    // ------------------------------------------------------------ sequence
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state     <= S_START;
            tries     <= '0;
            code      <= MIDDLE;
            mask      <= MIDDLE;
            cal_done  <= 1'b0;
            cal_error <= 1'b0;
            osc_en    <= 1'b0;
            clk_en    <= 1'b1;
        end else begin
            // Override, except once the result is held
            if (forced && state != S_DONE && state != S_ERROR) begin
                state  <= S_FORCED;
                code   <= MIDDLE;
                osc_en <= 1'b0;
                clk_en <= 1'b0;
            end else case (state)
                S_START: begin
                    osc_en <= 1'b1;
                    if (window_end) state <= S_PROOF;
                end

                S_PROOF:
                    if (window_end) begin
                        if (proof_passed)
                            state <= S_TRIAL;
                        else if (tries == TRIES_BITS'(PROOF_TRIES - 1)) begin
                            state     <= S_ERROR;
                            cal_error <= 1'b1;
                            osc_en    <= 1'b0;
                            clk_en    <= 1'b0;
                        end else
                            tries <= tries + 1'b1;
                    end

                // A count below the floor means the code is too large.
                S_TRIAL:
                    if (window_end) begin
                        code  <= (too_large ? (code & ~mask) : code) | (mask >> 1);
                        mask  <= mask >> 1;
                        if (mask[0]) state <= S_FINAL;
                    end

                S_FINAL:
                    if (window_end) begin
                        osc_en <= 1'b0;
                        clk_en <= 1'b0;
                        if (end_stop || off_target) begin
                            state     <= S_ERROR;
                            code      <= MIDDLE;
                            cal_error <= 1'b1;
                        end else begin
                            state    <= S_DONE;
                            cal_done <= 1'b1;
                        end
                    end

                default: begin
                    osc_en <= 1'b0;
                    clk_en <= 1'b0;
                end
            endcase
        end

    assign trim_out = trim_force ? trim_in : code;
endmodule
