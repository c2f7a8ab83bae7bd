// Stand-in loop core: controller, register writes, behavioural DCO and counter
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

    wire       reset_n;
    wire [3:0] address;
    wire [7:0] write_data;
    wire       write;
    wire [7:0] read_data;
    wire [3:0] band;
    wire [7:0] fine;
    wire       bias_enable;
    wire       ring_start;
    wire       divider_reset_n;
    wire       lock;
    wire       fault;

    register_writer writer (
        .ref_clock  (ref_clock),
        .reset_n    (reset_n),
        .address    (address),
        .write_data (write_data),
        .write      (write),
        .read_data  (read_data)
    );

    pll_ctrl control (
        .ref_clock       (ref_clock),
        .reset_n         (reset_n),
        .code            (code),
        .count_early     (count_early),
        .count_late      (count_late),
        .count3          (count[3]),
        .band            (band),
        .fine            (fine),
        .bias_enable     (bias_enable),
        .ring_start      (ring_start),
        .divider_reset_n (divider_reset_n),
        .lock            (lock),
        .fault           (fault),
        .reg_address     (address),
        .reg_write_data  (write_data),
        .reg_write       (write),
        .reg_read_data   (read_data)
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

    reference_log log (
        .ref_clock    (ref_clock),
        .code         (code),
        .count_early  (count_early),
        .count_late   (count_late),
        .fine         (fine)
    );

endmodule
