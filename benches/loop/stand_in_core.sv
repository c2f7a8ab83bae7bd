// Stand-in loop core: the settling run's controller and logs around the behavioural DCO and counter
`timescale 1fs/1fs

module stand_in_core (
    input  wire        ref_clock,
    input  wire [15:0] code,
    input  wire [5:0]  count_early,
    input  wire [5:0]  count_late,
    output wire [15:0] ring,
    output wire        tap6,
    output wire        tap10,
    output wire [5:0]  count
);

    wire [7:0] fine;
    wire       ring_start;

    settle_top loop (
        .ref_clock   (ref_clock),
        .code        (code),
        .count_early (count_early),
        .count_late  (count_late),
        .count3      (count[3]),
        .fine        (fine),
        .ring_start  (ring_start)
    );

    dco_stand_in dco (
        .ref_clock (ref_clock),
        .run       (ring_start),
        .fine      (fine),
        .phase     (ring),
        .tap6      (tap6),
        .tap10     (tap10),
        .count     (count)
    );

endmodule
