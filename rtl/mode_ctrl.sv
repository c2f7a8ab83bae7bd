// Detector mode control
`timescale 1ns / 1ps

module mode_ctrl (
    input  logic       ref_clock,
    input  logic       reset_n,
    input  logic [1:0] mode,
    input  logic       active,
    input  logic       restart,
    input  logic       valid,
    output logic       bang_bang
);

    localparam logic [1:0] TDC          = 2'd1;
    localparam logic [1:0] BANG_BANG    = 2'd2;
    localparam logic [2:0] INVALID_MAX  = 3'd4;

    logic [5:0] window;
    logic [2:0] invalid_count;
    logic       fallen_back;

    // Count invalid codes in windows of 64 references
    // In automatic mode the fifth invalid code of a window switches to bang-bang until the
    // sequence restarts, because a TDC that failed once is not trusted again in the same lock.
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            window        <= '0;
            invalid_count <= '0;
            fallen_back   <= 1'b0;
        end else if (restart || !active) begin
            window        <= '0;
            invalid_count <= '0;
            fallen_back   <= fallen_back && !restart;
        end else begin
            window <= window + 6'd1;
            if (window == 6'd63)
                invalid_count <= '0;
            else if (!valid && invalid_count != 3'd7)
                invalid_count <= invalid_count + 3'd1;
            if (!valid && invalid_count >= INVALID_MAX)
                fallen_back <= 1'b1;
        end

    // Follow the forced mode, or the fallback in automatic mode
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n)
            bang_bang <= 1'b0;
        else
            case (mode)
                TDC:       bang_bang <= 1'b0;
                BANG_BANG: bang_bang <= 1'b1;
                default:   bang_bang <= fallen_back;
            endcase

endmodule
