`timescale 1ns / 1ps

// rx_trim for one flash with one decision a step; the ivlng bridge hangs on ports wider than
// 32 bits, so each comparator's code leaves on its own port.
module trim_bench (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [6:0] decision,
    input  logic       decision_valid,
    output logic [5:0] code6,
    output logic [5:0] code5,
    output logic [5:0] code4,
    output logic [5:0] code3,
    output logic [5:0] code2,
    output logic [5:0] code1,
    output logic [5:0] code0,
    output logic       done,
    output logic       failed
);
    logic [41:0] code;
    logic busy;
    logic [6:0] failed_comparator;

    // The bench clocks this twice a comparator cycle, so the decision that counts is the first
    // one at each new code and a bit takes one cycle; no settling word is needed.
    rx_trim #(.COMPARATORS(7), .DECISIONS(1), .SETTLE_WORDS(0)) trim (
        .clk, .rst_n, .start, .decision, .decision_valid,
        .code, .busy, .done, .failed, .failed_comparator);

    assign {code6, code5, code4, code3, code2, code1, code0} = code;
endmodule
