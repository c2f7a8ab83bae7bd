// Lock detector replay bench
`timescale 1ns / 1ps

module lock_detect_bench;

    localparam real PERIOD = 25.0;

    logic              ref_clock   = 1'b0;
    logic              reset_n     = 1'b1;
    logic              closed      = 1'b0;
    logic              bang_bang   = 1'b0;
    logic signed [8:0] phase_error = 9'sd1;
    logic              valid       = 1'b1;
    logic [7:0]        phase_word  = 8'd2;
    logic              phase2      = 1'b1;
    logic              lock;
    logic              lock_gains;
    logic              loss_of_lock;

    string  vectors;
    int     handle;
    int     error_value;
    int     valid_value;
    int     word_value;
    int     flop_value;
    int     setting;
    int     step;

    always #(PERIOD / 2) ref_clock = ~ref_clock;

    lock_detect dut (
        .ref_clock    (ref_clock),
        .reset_n      (reset_n),
        .closed       (closed),
        .bang_bang    (bang_bang),
        .phase_error  (phase_error),
        .valid        (valid),
        .phase_word   (phase_word),
        .target       (8'd2),
        .phase2       (phase2),
        .lock         (lock),
        .lock_gains   (lock_gains),
        .loss_of_lock (loss_of_lock)
    );

    initial begin
        // Read the settings
        if (!$value$plusargs("vectors=%s", vectors)) begin
            $display("error: no +vectors file");
            $fatal(1);
        end
        if ($value$plusargs("bang_bang=%d", setting)) bang_bang = setting[0];
        handle = $fopen(vectors, "r");
        if (handle == 0) begin
            $display("error: cannot open %s", vectors);
            $fatal(1);
        end

        // Hold the loop open on the first reference until the flop's count saturates
        if ($fscanf(handle, "%d %d %d %d\n", error_value, valid_value, word_value, flop_value) != 4) begin
            $display("error: no vectors in %s", vectors);
            $fatal(1);
        end
        phase_error = error_value;
        valid       = valid_value[0];
        phase_word  = word_value;
        phase2      = flop_value[0];
        // Pull reset low after time 0 so that the flops see its edge
        #1 reset_n = 1'b0;
        #(PERIOD / 4) reset_n = 1'b1;
        repeat (40) @(posedge ref_clock);

        // Replay one reference per edge and print the outputs after each
        step = 0;
        do begin
            @(negedge ref_clock);
            closed      = 1'b1;
            phase_error = error_value;
            valid       = valid_value[0];
            phase_word  = word_value;
            phase2      = flop_value[0];
            @(posedge ref_clock);
            #1;
            $display("step %0d %0d %0d %0d", step, lock, lock_gains, loss_of_lock);
            step = step + 1;
        end while ($fscanf(handle, "%d %d %d %d\n", error_value, valid_value, word_value, flop_value) == 4);
        $fclose(handle);
        $display("replayed %0d steps", step);
        $finish;
    end

endmodule
