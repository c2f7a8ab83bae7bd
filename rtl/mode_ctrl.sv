// Detector mode control
`timescale 1ns / 1ps

module mode_ctrl (
    input  logic       ref_clock,
    input  logic       reset_n,
    input  logic [1:0] mode,
    input  logic       closed,
    input  logic       valid,
    output logic       bang_bang
);

    localparam logic [1:0] BANG_BANG = 2'd2;

    // Follow the forced mode, automatic runs in TDC mode
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n)
            bang_bang <= 1'b0;
        else
            bang_bang <= mode == BANG_BANG;

endmodule
