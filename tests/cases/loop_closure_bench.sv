// Manual-mode loop around a behavioural DCO
`timescale 1ns / 1ps

module loop_closure_bench;

    localparam real PERIOD = 25.0;

    logic        ref_clock      = 1'b0;
    logic        reset_n        = 1'b0;
    logic [15:0] code           = '0;
    logic [5:0]  count_early    = '0;
    logic [5:0]  count_late     = '0;
    logic        count3         = 1'b0;
    logic [3:0]  reg_address    = '0;
    logic [7:0]  reg_write_data = '0;
    logic        reg_write      = 1'b0;

    logic [3:0]  band;
    logic [7:0]  fine;
    logic        bias_enable;
    logic        ring_start;
    logic        divider_reset_n;
    logic        lock;
    logic        fault;
    logic [7:0]  reg_read_data;

    real    advance_code0;
    real    advance_per_code;
    real    phase;
    int     preset;
    int     scale;
    int     target;
    int     edges;
    int     edge_number;
    int     jump_edge;
    real    jump;
    int     kp_lock;
    int     ki_lock;

    always #(PERIOD / 2) ref_clock = ~ref_clock;

    // Toggle count[3] every eight DCO periods, about once a reference
    initial begin
        #(PERIOD / 7);
        forever #(PERIOD / 2) count3 = ~count3;
    end

    pll_ctrl dut (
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
        .reg_address     (reg_address),
        .reg_write_data  (reg_write_data),
        .reg_write       (reg_write),
        .reg_read_data   (reg_read_data)
    );

    task automatic register_write(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clock);
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        @(negedge ref_clock);
        reg_write = 1'b0;
    endtask

    // Sampler outputs for a DCO phase relative to the lock point
    // Each capture is one ahead once ref has passed its own tap. The ring turns 16 times a
    // reference, which moves only count[5:4] and keeps the count from reading as a stopped ring.
    task automatic present(input real error);
        longint word;
        int     fraction;
        int     cycles;

        word     = longint'($floor(target + error)) + 256 * longint'(edge_number);
        word     = ((word % 1024) + 1024) % 1024;
        fraction = int'(word % 16);
        cycles   = int'(word / 16);
        for (int k = 0; k < 16; k++)
            code[k] = ((fraction - k + 16) % 16) < 8;
        count_early = 6'((cycles + (fraction >= 6)) % 64);
        count_late  = 6'((cycles + (fraction >= 10)) % 64);
    endtask

    initial begin
        // Read the settings
        if (!($value$plusargs("advance_code0=%f", advance_code0)
              && $value$plusargs("advance_per_code=%f", advance_per_code)
              && $value$plusargs("phase=%f", phase)
              && $value$plusargs("preset=%d", preset)
              && $value$plusargs("scale=%d", scale)
              && $value$plusargs("target=%d", target)
              && $value$plusargs("edges=%d", edges)
              && $value$plusargs("kp_lock=%d", kp_lock)
              && $value$plusargs("ki_lock=%d", ki_lock))) begin
            $display("error: a setting is missing");
            $fatal(1);
        end
        if (!$value$plusargs("jump_edge=%d", jump_edge)) jump_edge = -1;
        if (!$value$plusargs("jump=%f", jump)) jump = 0.0;

        // Release reset and start in manual TDC mode
        #(3 * PERIOD) reset_n = 1'b1;
        repeat (3) @(posedge ref_clock);
        register_write(4'h2, 8'(preset));
        register_write(4'h3, 8'(target));
        register_write(4'h4, 8'(scale));
        register_write(4'h9, 8'd2);

        // Write the TDC in-lock gains on the gain page, then start with the page closed
        register_write(4'h0, 8'h10);
        register_write(4'h5, 8'(kp_lock));
        register_write(4'h6, 8'(ki_lock));
        register_write(4'h0, 8'h0B);

        // Sample at each rising edge, then advance the phase at the new code
        for (edge_number = 0; edge_number < edges; edge_number++) begin
            @(posedge ref_clock);
            #0.2;
            if (edge_number == jump_edge)
                phase = phase + jump;
            present(phase);
            $display("edge %0d %0d %0d %0d %0.9f %0d", edge_number, dut.closed, fine,
                     dut.phase_error, phase, lock);
            phase = phase + advance_code0 + advance_per_code * fine;
        end
        $finish;
    end

endmodule
