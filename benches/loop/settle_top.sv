// Settling run: controller, register writes and logs
`timescale 1fs/1fs

module settle_top (
    input  wire        ref_clock,
    input  wire [15:0] code,
    input  wire [5:0]  count_early,
    input  wire [5:0]  count_late,
    input  wire        count3,
    output wire [7:0]  fine,
    output wire        ring_start
);

    wire       reset_n;
    wire [3:0] address;
    wire [7:0] write_data;
    wire       write;
    wire [7:0] read_data;
    wire [3:0] band;
    wire       bias_enable;
    wire       divider_reset_n;
    wire       lock;
    wire       fault;
    integer    controls;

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
        .count3          (count3),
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

    reference_log log (
        .ref_clock    (ref_clock),
        .code         (code),
        .count_early  (count_early),
        .count_late   (count_late),
        .fine         (fine)
    );

    // Log the ring start beside each reference
    // The DCO runs in ngspice, so the bench checks that it saw the same level.
    initial begin
        controls = $fopen("controls.log", "w");
        $fwrite(controls, "time_s ring_start\n");
    end

    always @(negedge ref_clock) begin
        $fwrite(controls, "%e %0d\n", $realtime * 1.0e-15, ring_start);
        $fflush(controls);
    end

endmodule
