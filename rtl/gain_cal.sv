// Fine-code gain calibration
`timescale 1ns / 1ps

module gain_cal (
    input  logic              ref_clock,
    input  logic              reset_n,
    input  logic              start,
    input  logic signed [9:0] frequency_word,
    input  logic              frequency_valid,
    output logic [7:0]        gain_scale,
    output logic              done,
    output logic              cal_fail
);

    // Hold the nominal scale and report no result
    assign gain_scale = 8'd64;
    assign done       = 1'b0;
    assign cal_fail   = 1'b0;

endmodule
