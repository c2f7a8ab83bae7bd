// Behavioural phase sampler for the stand-in loop
`timescale 1fs/1fs

module sampler_stand_in (
    input  wire        ref_in,
    input  wire [15:0] phase,
    input  wire [5:0]  count,
    output reg  [15:0] code,
    output reg  [5:0]  count_early,
    output reg  [5:0]  count_late,
    output wire        ref_clock
);

    reg armed;
    reg armed_early;

    assign ref_clock = ref_in;

    initial begin
        code = 16'd0;
        count_early = 6'd0;
        count_late = 6'd0;
        armed_early = 1'b0;
        armed = 1'b0;
    end

    // Sample the phases on ref, the count on the next tap 6 and tap 10 edges
    always @(posedge ref_in) begin
        code <= phase;
        armed <= 1'b1;
        armed_early <= 1'b1;
    end

    always @(posedge phase[6])
        if (armed_early) begin
            count_early <= count;
            armed_early <= 1'b0;
        end

    always @(posedge phase[10])
        if (armed) begin
            count_late <= count;
            armed <= 1'b0;
        end

endmodule
