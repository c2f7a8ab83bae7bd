// Sequential unsigned divider
`timescale 1ns / 1ps

module ratio_divider #(
    parameter int NUMERATOR_WIDTH = 24,
    parameter int DENOMINATOR_WIDTH = 17,
    parameter int QUOTIENT_WIDTH = 10
) (
    input  logic                         ref_clock,
    input  logic                         reset_n,
    input  logic                         start,
    input  logic [NUMERATOR_WIDTH-1:0]   numerator,
    input  logic [DENOMINATOR_WIDTH-1:0] denominator,
    output logic                         done,
    output logic [QUOTIENT_WIDTH-1:0]    quotient
);

    localparam int WIDE = NUMERATOR_WIDTH + QUOTIENT_WIDTH + DENOMINATOR_WIDTH;

    logic                          busy;
    logic [$clog2(QUOTIENT_WIDTH+1)-1:0] bit_index;
    logic [WIDE-1:0]               remainder;
    logic [WIDE-1:0]               trial;

    // Restore one quotient bit a reference, from the top
    // A quotient past the top bit saturates, which callers read as out of range.
    assign trial = {{(WIDE-DENOMINATOR_WIDTH){1'b0}}, denominator} << bit_index;

    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            busy      <= 1'b0;
            bit_index <= '0;
            remainder <= '0;
            quotient  <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy      <= 1'b1;
                bit_index <= QUOTIENT_WIDTH[$bits(bit_index)-1:0] - 1'b1;
                remainder <= {{(WIDE-NUMERATOR_WIDTH){1'b0}}, numerator};
                quotient  <= '0;
                if (denominator == '0 ||
                    {{(WIDE-NUMERATOR_WIDTH){1'b0}}, numerator} >=
                    ({{(WIDE-DENOMINATOR_WIDTH){1'b0}}, denominator} << QUOTIENT_WIDTH)) begin
                    busy     <= 1'b0;
                    quotient <= '1;
                    done     <= 1'b1;
                end
            end else if (busy) begin
                if (remainder >= trial) begin
                    remainder           <= remainder - trial;
                    quotient[bit_index] <= 1'b1;
                end
                if (bit_index == '0) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end else
                    bit_index <= bit_index - 1'b1;
            end
        end

endmodule
