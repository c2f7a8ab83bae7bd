// Retiming sweep: free-running behavioural ring against the transistor sampler
`timescale 1fs/1fs

module sweep_top (
    input  wire        ref_clock,
    input  wire [15:0] code,
    input  wire [5:0]  count_sample,
    output wire [15:0] ring,
    output wire [5:0]  count
);

    integer file;
    integer true_count;
    integer true_step;

    dco_stand_in dco (
        .ref_clock (ref_clock),
        .run       (1'b1),
        .fine      (8'd0),
        .phase     (ring),
        .tap10     (),
        .count     (count)
    );

    initial begin
        file = $fopen("sweep_samples.log", "w");
        $fwrite(file, "time_s true_count true_step code count_sample\n");
    end

    // Record the ring's own phase at ref, and what the sampler made of it
    always @(negedge ref_clock) begin
        $fwrite(file, "%e %0d %0d %04h %0d\n", $realtime * 1.0e-15, true_count, true_step, code, count_sample);
        $fflush(file);
    end

    always @(posedge ref_clock) begin
        true_count = dco.count;
        true_step = dco.step;
    end

endmodule
