// Behavioural phase sampler for the stand-in loop
`timescale 1fs/1fs

module sampler_stand_in (
    input  wire        ref_in,
    input  wire [15:0] phase,
    input  wire [5:0]  count,
    output reg  [15:0] code,
    output reg  [5:0]  count_sample,
    output wire        ref_clock
);

    reg armed;

    assign ref_clock = ref_in;

    initial begin
        code = 16'd0;
        count_sample = 6'd0;
        armed = 1'b0;
    end

    // Sample the phases on ref, the count on the next tap 10 edge
    always @(posedge ref_in) begin
        code <= phase;
        armed <= 1'b1;
    end

    always @(posedge phase[10])
        if (armed) begin
            count_sample <= count;
            armed <= 1'b0;
        end

endmodule
