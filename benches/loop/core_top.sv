// Transistor run: controller alone, the analog core in SPICE
`timescale 1fs/1fs

module core_top (
    input  wire        ref_clock,
    input  wire [15:0] code,
    input  wire [5:0]  count_early,
    input  wire [5:0]  count_late,
    input  wire        count3,
    output wire [3:0]  band,
    output wire [7:0]  fine
);

    wire       reset_n;
    wire [7:0] read_data;
    wire       bias_enable;
    wire       ring_start;
    wire       divider_reset_n;
    wire       lock;
    wire       fault;

    core_preset preset (
        .ref_clock (ref_clock),
        .reset_n   (reset_n)
    );

    pll_ctrl control (
        .ref_clock       (ref_clock),
        .reset_n         (reset_n),
        .code            (code),
        .count_early     (count_early),
        .count_late      (count_late),
        .count3          (count3),
        .band            (band),
        .fine            (fine),
        .bias_enable     (bias_enable),
        .ring_start      (ring_start),
        .divider_reset_n (divider_reset_n),
        .lock            (lock),
        .fault           (fault),
        .reg_address     (4'h0),
        .reg_write_data  (8'h00),
        .reg_write       (1'b0),
        .reg_read_data   (read_data)
    );

    reference_log log (
        .ref_clock    (ref_clock),
        .code         (code),
        .count_early  (count_early),
        .count_late   (count_late),
        .fine         (fine)
    );

endmodule
