// Per-reference log of the loop bench
`timescale 1fs/1fs

module reference_log (
    input wire        ref_clock,
    input wire [15:0] code,
    input wire [5:0]  count_early,
    input wire [5:0]  count_late,
    input wire [7:0]  fine
);

    integer file;

    initial begin
        file = $fopen("reference.log", "w");
        $fwrite(file, "time_s code count_early count_late fine\n");
    end

    // Record what the controller captures on each falling edge
    always @(negedge ref_clock) begin
        $fwrite(file, "%e %04h %0d %0d %0d\n", $realtime * 1.0e-15, code, count_early, count_late, fine);
        $fflush(file);
    end

endmodule
