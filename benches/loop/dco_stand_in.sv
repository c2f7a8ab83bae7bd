// Behavioural DCO and counter for the settling run
`timescale 1fs/1fs

module dco_stand_in (
    input  wire        ref_clock,
    input  wire        run,
    input  wire [7:0]  fine,
    output reg  [15:0] phase,
    output reg         tap6,
    output reg         tap10,
    output reg  [5:0]  count
);

    // Fitted at the corner from the transistor DCO, in the preset band
    real f_code0_hz;
    real gain_hz;
    real count_delay_s;
    real carry_delay_s;
    real start_phase_lsb;
    real tap_lead_s;
    reg  windowed;
    real edge_offset_s;
    integer edge_file;

    real f_hz;
    real ref_period_s;
    real last_ref_s;
    real step_s;
    real first_s;
    real lead_lsb;
    integer step;
    integer started;
    integer p_start;
    reg [15:0] ring_state;
    reg [5:0]  count_state;
    reg        tap_state;
    reg        tap6_state;
    reg        open_phase;
    reg        open_tap;
    reg        open_count;

    initial begin
        if (!$value$plusargs("f_code0_hz=%f", f_code0_hz)) $fatal(1, "f_code0_hz missing");
        if (!$value$plusargs("gain_hz=%f", gain_hz)) $fatal(1, "gain_hz missing");
        if (!$value$plusargs("count_delay_s=%f", count_delay_s)) $fatal(1, "count_delay_s missing");
        if (!$value$plusargs("carry_delay_s=%f", carry_delay_s)) $fatal(1, "carry_delay_s missing");
        if (!$value$plusargs("start_phase_lsb=%f", start_phase_lsb)) $fatal(1, "start_phase_lsb missing");
        if (!$value$plusargs("tap_lead_s=%f", tap_lead_s)) tap_lead_s = 0.0;
        windowed = $test$plusargs("windowed");
        if (!$value$plusargs("edge_offset_s=%f", edge_offset_s)) edge_offset_s = 0.0;
        edge_file = $fopen("dco_edges.log", "w");
        ring_state = 16'h00ff;
        count_state = 6'd0;
        tap_state = 1'b0;
        tap6_state = 1'b0;
        open_phase = !windowed;
        open_tap = !windowed;
        open_count = !windowed;
        phase = ring_state;
        tap6 = tap6_state;
        tap10 = tap_state;
        count = count_state;
        started = 0;
        last_ref_s = -1.0;
        ref_period_s = 0.0;
    end

    function real frequency(input [7:0] code);
        frequency = f_code0_hz + gain_hz * code;
    endfunction

    // Drive the outputs from the ring's state while their windows are open
    // With windows set, each output moves only near a reference edge: the phases
    // from 0.9 ns before it to 0.4 ns after, tap 10 from 2 ns before (an edge to
    // reset the retiming flop) to 2.3 ns after, and the count from 0.3 ns before
    // to 2.3 ns after, around the retimed sample. The sampler looks at nothing
    // else, and the simulator's steps then follow the reference, not the ring.
    task show;
        begin
            if (open_phase) phase = ring_state;
            if (open_tap) begin
                tap6 = tap6_state;
                tap10 = tap_state;
            end
            if (open_count) count = count_state;
        end
    endtask

    task open_phase_window(input real delay_s);
        begin
            #(delay_s * 1.0e15);
            open_phase = 1'b1;
            show();
            #(1.3e-9 * 1.0e15);
            open_phase = 1'b0;
        end
    endtask

    task open_tap_window(input real delay_s);
        begin
            #(delay_s * 1.0e15);
            open_tap = 1'b1;
            show();
            #(4.3e-9 * 1.0e15);
            open_tap = 1'b0;
        end
    endtask

    task open_count_window(input real delay_s);
        begin
            #(delay_s * 1.0e15);
            open_count = 1'b1;
            show();
            #(2.6e-9 * 1.0e15);
            open_count = 1'b0;
        end
    endtask

    // Measure the reference period
    always @(posedge ref_clock) begin
        if (last_ref_s >= 0.0)
            ref_period_s = $realtime * 1.0e-15 - last_ref_s;
        last_ref_s = $realtime * 1.0e-15;
        if (windowed && ref_period_s > 0.0) begin
            fork open_phase_window(ref_period_s - 0.9e-9); join_none
            fork open_tap_window(ref_period_s - 2.0e-9); join_none
            fork open_count_window(ref_period_s - 0.3e-9); join_none
        end
    end

    // Start so that the next reference edge finds the ring at the start phase
    always @(posedge ref_clock) begin
        if (run && !started && ref_period_s > 0.0) begin
            started = 1;
            f_hz = frequency(fine);
            lead_lsb = start_phase_lsb - 16.0 * f_hz * ref_period_s;
            while (lead_lsb < 0.0) lead_lsb = lead_lsb + 1024.0;
            p_start = $rtoi(lead_lsb);
            step = p_start % 16;
            count_state = (p_start / 16) % 64;
            ring_state = set_pattern(step);
            tap_state = step >= 10 || step < 2;
            tap6_state = step >= 6 && step < 14;
            show();
            first_s = (1.0 - (lead_lsb - p_start)) / (16.0 * f_hz);
            fork run_ring(first_s); join_none
        end
    end

    // Thermometer pattern with phases step-7 .. step high
    function [15:0] set_pattern(input integer last);
        integer k;
        begin
            set_pattern = 16'd0;
            for (k = 0; k < 8; k = k + 1)
                set_pattern[(last - k + 16) % 16] = 1'b1;
        end
    endfunction

    task run_ring(input real first_delay_s);
        begin
            #(first_delay_s * 1.0e15);
            forever begin
                step = (step + 1) % 16;
                ring_state[step] = 1'b1;
                ring_state[(step + 8) % 16] = 1'b0;
                show();
                if (step == 0)
                    fork advance_count(); join_none

                // Log every rising edge of phase 2, windowed or not
                if (step == 2) begin
                    $fwrite(edge_file, "%.15e\n", $realtime * 1.0e-15 + edge_offset_s);
                    $fflush(edge_file);
                end

                f_hz = frequency(fine);
                step_s = 1.0 / (16.0 * f_hz);
                if (step == 9)
                    fork tap_edge(1'b1, step_s - tap_lead_s); join_none
                if (step == 1)
                    fork tap_edge(1'b0, step_s - tap_lead_s); join_none
                if (step == 5)
                    fork tap6_edge(1'b1, step_s - tap_lead_s); join_none
                if (step == 13)
                    fork tap6_edge(1'b0, step_s - tap_lead_s); join_none
                #(step_s * 1.0e15);
            end
        end
    endtask

    // Taps lead their phases by the buffer's extra stages
    task tap_edge(input level, input real delay_s);
        begin
            #(delay_s * 1.0e15);
            tap_state = level;
            show();
        end
    endtask

    task tap6_edge(input level, input real delay_s);
        begin
            #(delay_s * 1.0e15);
            tap6_state = level;
            show();
        end
    endtask

    task advance_count;
        reg [5:0] next;
        begin
            next = count_state + 6'd1;
            #(count_delay_s * 1.0e15);
            count_state[3:0] = next[3:0];
            show();
            if (next[3:0] == 4'd0) begin
                #((carry_delay_s - count_delay_s) * 1.0e15);
                count_state[5:4] = next[5:4];
                show();
            end
        end
    endtask

endmodule
