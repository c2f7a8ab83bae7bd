// Stand-in loop: controller, behavioural DCO, counter and sampler
`timescale 1fs/1fs

module behavioural_top (
    input  wire        ref_in,
    output wire [15:0] ring,
    output wire        ref_clock
);

    wire [15:0] code;
    wire [5:0]  count_early;
    wire [5:0]  count_late;
    wire [5:0]  count;

    sampler_stand_in sampler (
        .ref_in       (ref_in),
        .phase        (ring),
        .count        (count),
        .code         (code),
        .count_early  (count_early),
        .count_late   (count_late),
        .ref_clock    (ref_clock)
    );

    stand_in_core loop (
        .ref_clock    (ref_clock),
        .code         (code),
        .count_early  (count_early),
        .count_late   (count_late),
        .ring         (ring),
        .tap6         (),
        .tap10        (),
        .count        (count)
    );

endmodule
