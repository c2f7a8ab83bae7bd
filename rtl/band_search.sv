// Band search
`timescale 1ns / 1ps

module band_search (
    input  logic              ref_clock,
    input  logic              reset_n,
    input  logic              start,
    input  logic signed [9:0] frequency_word,
    input  logic              frequency_valid,
    output logic [3:0]        band,
    output logic              done,
    output logic              band_fail
);

    // Hold the middle band and report no result
    assign band      = 4'd8;
    assign done      = 1'b0;
    assign band_fail = 1'b0;

endmodule
