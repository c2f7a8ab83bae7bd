// Lock detector
`timescale 1ns / 1ps

module lock_detect (
    input  logic              ref_clock,
    input  logic              reset_n,
    input  logic              closed,
    input  logic              bang_bang,
    input  logic signed [8:0] phase_error,
    input  logic              valid,
    input  logic [7:0]        phase_word,
    input  logic              phase2,
    output logic              lock,
    output logic              loss_of_lock
);

    // Report no lock and no loss of lock
    assign lock         = 1'b0;
    assign loss_of_lock = 1'b0;

endmodule
