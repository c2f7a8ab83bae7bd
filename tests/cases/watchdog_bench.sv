// Reference watchdog bench
`timescale 1ns / 1ps

module watchdog_bench;

    real ref_period   = 25.0;
    real count_period = 25.0;
    real stop_at      = 0.0;
    real stop_length  = 0.0;
    real run_length   = 5000.0;

    logic ref_clock = 1'b0;
    logic count3    = 1'b0;
    logic reset_n   = 1'b0;
    logic reference_missing;
    logic reference_lost;
    logic reference_gap;
    logic too_fast;

    int  refs        = 0;
    int  fast_refs   = 0;
    int  gap_pulses  = 0;
    int  lost_refs   = 0;
    real missing_at  = -1.0;

    ref_watchdog dut (
        .count3            (count3),
        .reset_n           (reset_n),
        .ref_clock         (ref_clock),
        .reference_missing (reference_missing),
        .reference_lost    (reference_lost),
        .reference_gap     (reference_gap),
        .too_fast          (too_fast)
    );

    // Read the case
    initial begin
        void'($value$plusargs("ref_period=%f", ref_period));
        void'($value$plusargs("count_period=%f", count_period));
        void'($value$plusargs("stop_at=%f", stop_at));
        void'($value$plusargs("stop_length=%f", stop_length));
        void'($value$plusargs("run_length=%f", run_length));
    end

    // Drive the reference, held low through the stop
    initial begin
        #1;
        forever begin
            #(ref_period / 2);
            if ($realtime < stop_at || $realtime >= stop_at + stop_length || stop_length == 0.0)
                ref_clock = 1'b1;
            #(ref_period / 2);
            ref_clock = 1'b0;
        end
    end

    // Drive count[3] from an unrelated phase
    initial begin
        #3.1;
        forever #(count_period / 2) count3 = ~count3;
    end

    // Count the verdicts at each reference edge after reset
    always @(posedge ref_clock) begin
        if (reset_n) begin
            refs++;
            fast_refs  += int'(too_fast);
            gap_pulses += int'(reference_gap);
            lost_refs  += int'(reference_lost);
        end
    end

    always @(posedge reference_missing)
        if (missing_at < 0.0 && stop_length > 0.0)
            missing_at = $realtime;

    initial begin
        #1;
        #(run_length / 10);
        reset_n = 1'b1;
        #(run_length);
        $display("watchdog: refs %0d fast_refs %0d gap_pulses %0d lost_refs %0d missing_after_ns %0.1f",
                 refs, fast_refs, gap_pulses, lost_refs,
                 (missing_at < 0.0) ? -1.0 : missing_at - stop_at);
        $finish;
    end

endmodule
