// Loop filter replay bench
`timescale 1ns / 1ps

module loop_filter_bench;

    localparam real PERIOD = 25.0;

    logic              ref_clock   = 1'b0;
    logic              reset_n     = 1'b0;
    logic              closed      = 1'b0;
    logic [7:0]        preset      = 8'd128;
    logic signed [8:0] phase_error = 9'sd1;
    logic              valid       = 1'b1;
    logic [7:0]        gain_scale  = 8'd64;
    logic [7:0]        kp          = 8'd6;
    logic [7:0]        ki          = 8'd6;
    logic [7:0]        kp_lock     = 8'd16;
    logic [7:0]        ki_lock     = 8'd5;
    logic              lock_gains  = 1'b0;
    logic [7:0]        fine;

    string  vectors;
    int     handle;
    int     error_value;
    int     valid_value;
    int     gains_value;
    int     setting;
    int     step;

    always #(PERIOD / 2) ref_clock = ~ref_clock;

    loop_filter dut (
        .ref_clock              (ref_clock),
        .reset_n                (reset_n),
        .closed                 (closed),
        .bang_bang              (1'b0),
        .lock_gains             (lock_gains),
        .preset                 (preset),
        .phase_error            (phase_error),
        .valid                  (valid),
        .phase2                 (1'b0),
        .gain_scale             (gain_scale),
        .tdc_proportional       (kp),
        .tdc_integral           (ki),
        .bang_proportional      (8'd8),
        .bang_integral          (8'd16),
        .tdc_proportional_lock  (kp_lock),
        .tdc_integral_lock      (ki_lock),
        .bang_proportional_lock (8'd21),
        .bang_integral_lock     (8'd14),
        .fine                   (fine)
    );

    initial begin
        // Read the settings
        if (!$value$plusargs("vectors=%s", vectors)) begin
            $display("error: no +vectors file");
            $fatal(1);
        end
        if ($value$plusargs("scale=%d", setting)) gain_scale = setting;
        if ($value$plusargs("kp=%d", setting)) kp = setting;
        if ($value$plusargs("ki=%d", setting)) ki = setting;
        if ($value$plusargs("kp_lock=%d", setting)) kp_lock = setting;
        if ($value$plusargs("ki_lock=%d", setting)) ki_lock = setting;
        if ($value$plusargs("preset=%d", setting)) preset = setting;
        handle = $fopen(vectors, "r");
        if (handle == 0) begin
            $display("error: cannot open %s", vectors);
            $fatal(1);
        end

        // Hold the loop open while the scaled gains settle
        #(PERIOD / 4) reset_n = 1'b1;
        repeat (3) @(posedge ref_clock);

        // Replay one error per reference and print the state after each edge
        step = 0;
        while ($fscanf(handle, "%d %d %d\n", error_value, valid_value, gains_value) == 3) begin
            @(negedge ref_clock);
            closed      = 1'b1;
            phase_error = error_value;
            valid       = valid_value[0];
            lock_gains  = gains_value[0];
            @(posedge ref_clock);
            #1;
            $display("step %0d %0d %0d %0d", step, dut.integrator, dut.level, fine);
            step = step + 1;
        end
        $fclose(handle);
        $display("replayed %0d steps", step);
        $finish;
    end

endmodule
