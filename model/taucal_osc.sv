// -----------------------------------------------------------------------------
// taucal_osc.sv  Replica oscillator, period law of the trim code
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// period = t0_ns * rc * (1 + 0.016 * (code - 16)), taken afresh every half
// period. The output is held low while en or alive is low (alive stands for
// the references being present).
module taucal_osc (
    input  logic       en,
    input  logic       alive,
    input  logic [4:0] code,
    input  real        t0_ns,
    input  real        rc,
    output logic       osc
);
    logic level = 1'b0;

    function automatic real period_ns(input logic [4:0] value);
        return t0_ns * rc * (1.0 + 0.016 * ($itor(value) - 16.0));
    endfunction

    always begin
        wait (en === 1'b1 && alive === 1'b1);
        #(period_ns(code) / 2.0);
        level = (en === 1'b1 && alive === 1'b1) ? ~level : 1'b0;
    end

    assign osc = level & en & alive;
endmodule
