// Control logic latency testbench
`timescale 1ns / 1ps

module test_latency;

    localparam real PERIOD = 25.0;

    localparam logic [3:0] CONTROL          = 4'h0;
    localparam logic [3:0] BAND             = 4'h1;
    localparam logic [3:0] FINE             = 4'h2;
    localparam logic [3:0] TARGET           = 4'h3;
    localparam logic [3:0] GAIN_SCALE       = 4'h4;
    localparam logic [3:0] TDC_PROPORTIONAL = 4'h5;
    localparam logic [3:0] TDC_INTEGRAL     = 4'h6;
    localparam logic [3:0] START_WAIT       = 4'h9;
    localparam logic [3:0] STATUS           = 4'hA;
    localparam logic [3:0] INVALID_COUNT    = 4'hB;
    localparam logic [3:0] BAND_READ        = 4'hC;
    localparam logic [3:0] FINE_READ        = 4'hD;
    localparam logic [3:0] GAIN_SCALE_READ  = 4'hE;
    localparam logic [3:0] PHASE_READ       = 4'hF;
    localparam logic [7:0] GAIN_PAGE        = 8'h10;

    // Reset gains at addresses 5 to 8, first address in the low byte
    localparam logic [31:0] ACQUISITION_RESET = {8'd24, 8'd8, 8'd6, 8'd6};
    localparam logic [31:0] LOCK_RESET        = {8'd24, 8'd16, 8'd24, 8'd16};

    logic        ref_clock      = 1'b0;
    logic        reset_n;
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

    logic [15:0]       decoder_code   = '0;
    logic [5:0]        decoder_early  = '0;
    logic [5:0]        decoder_late   = '0;
    logic [7:0]        decoder_target = 8'h32;
    logic              decoder_valid;
    logic              decoder_phase2;
    logic [7:0]        decoder_phase;
    logic signed [8:0] decoder_error;
    logic signed [9:0] decoder_frequency;
    logic              decoder_frequency_valid;

    int passed = 0;
    int failed = 0;

    always #(PERIOD / 2) ref_clock = ~ref_clock;

    initial begin
        #3.0;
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

    tdc_decode decoder (
        .ref_clock       (ref_clock),
        .reset_n         (reset_n),
        .code            (decoder_code),
        .count_early     (decoder_early),
        .count_late      (decoder_late),
        .target          (decoder_target),
        .valid           (decoder_valid),
        .phase2          (decoder_phase2),
        .phase_word      (decoder_phase),
        .phase_error     (decoder_error),
        .frequency_word  (decoder_frequency),
        .frequency_valid (decoder_frequency_valid)
    );

    function automatic logic [15:0] thermometer(input int fraction);
        logic [15:0] value;

        value = '0;
        for (int k = 0; k < 8; k++)
            value[(fraction - k + 16) % 16] = 1'b1;
        return value;
    endfunction

    function automatic logic [15:0] bit_at(input int position);
        return 16'd1 << ((position + 32) % 16);
    endfunction

    task automatic check(input string name, input logic condition);
        if (condition === 1'b1)
            passed++;
        else begin
            failed++;
            $display("  FAIL %s", name);
        end
    endtask

    // Drive the lone decoder for one reference
    task automatic decode(input logic [15:0] value, input logic [5:0] early, input logic [5:0] late);
        @(posedge ref_clock);
        #1;
        decoder_code  = value;
        decoder_early = early;
        decoder_late  = late;
        @(posedge ref_clock);
        #1;
    endtask

    task automatic register_write(input logic [3:0] address, input logic [7:0] data);
        @(posedge ref_clock);
        #1;
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        @(posedge ref_clock);
        #1;
        reg_write = 1'b0;
    endtask

    task automatic register_read(input logic [3:0] address, output logic [7:0] data);
        @(posedge ref_clock);
        #1;
        reg_address = address;
        @(posedge ref_clock);
        #1;
        data = reg_read_data;
    endtask

    // Turn the count once a reference, as a ring at 16 times the reference does
    // Only count[5:4] move, so the phase word stays put and the ring never reads as stopped.
    logic [5:0] count_base  = '0;
    logic       early_extra = 1'b0;
    logic [1:0] turns       = '0;

    always @(posedge ref_clock) begin
        #0.2;
        turns       = turns + 2'd1;
        count_late  = count_base + {turns, 4'd0};
        count_early = count_late + 6'(early_extra);
    end

    // Present a sample on its sampling edge
    // count is the tap 10 capture; the tap 6 capture is one higher for fractions 8 and 9.
    task automatic sample(input logic [15:0] value, input logic [5:0] count);
        @(posedge ref_clock);
        #0.2;
        code        = value;
        count_base  = count;
        early_extra = value[8] && !value[10];
        count_late  = count_base + {turns, 4'd0};
        count_early = count_late + 6'(early_extra);
    endtask

    // Count rising edges from a code change to the fine-code change
    task automatic latency(input string name, input logic [15:0] value, input logic [5:0] count,
                           input logic [7:0] expected);
        logic [7:0] previous;
        int         edges;

        sample(value, count);
        previous = fine;
        edges  = 0;
        while (edges < 6) begin
            @(posedge ref_clock);
            edges++;
            #1;
            if (fine !== previous)
                break;
        end
        $display("  %s: fine %0d -> %0d after %0d rising edges", name, previous, fine, edges);
        check({name, " latency"}, edges == 2);
        check({name, " fine code"}, fine == expected);
    endtask

    function automatic logic outputs_known();
        return (^{band, fine, bias_enable, ring_start, divider_reset_n, lock, fault,
                  reg_read_data}) !== 1'bx;
    endfunction

    initial begin
        logic [7:0]  data;
        logic [15:0] expected_code;
        logic [26:0] integrator_before;
        logic [7:0]  fine_before;
        int          fraction;
        int          count;

        $display("latency: reset");
        reset_n = 1'b0;
        #1;
        check("outputs known in reset", outputs_known());
        check("bias off in reset", bias_enable == 1'b0 && ring_start == 1'b0 && divider_reset_n == 1'b0);
        #(3 * PERIOD);
        reset_n = 1'b1;
        repeat (3) @(posedge ref_clock);
        #1;
        check("outputs known after reset", outputs_known());

        // Decode every thermometer position
        $display("latency: decode of the 16 thermometer positions");
        for (int m = 0; m < 16; m++) begin
            expected_code = thermometer(m);
            decode(expected_code, 6'd5, 6'd5);
            count = (m >= 8) ? 4 : 5;
            check($sformatf("fraction %0d valid", m), decoder_valid == 1'b1);
            check($sformatf("fraction %0d phase word", m), decoder_phase == 8'(16 * count + m));
            check($sformatf("fraction %0d phase 2 flop", m), decoder_phase2 == expected_code[2]);
        end

        // Accept one agreeing pair at the boundary
        $display("latency: boundary codes with one agreeing pair");
        for (int m = 0; m < 16; m++) begin
            decode(thermometer(m) | bit_at(m + 1), 6'd5, 6'd5);
            fraction = (m + 1) % 16;
            check($sformatf("nine ones after %0d valid", m), decoder_valid == 1'b1);
            check($sformatf("nine ones after %0d fraction", m), decoder_phase[3:0] == 4'(fraction));
            decode(thermometer(m) & ~bit_at(m - 7), 6'd5, 6'd5);
            check($sformatf("seven ones to %0d valid", m), decoder_valid == 1'b1);
            check($sformatf("seven ones to %0d fraction", m), decoder_phase[3:0] == 4'(m));
        end

        // Reject broken codes
        $display("latency: invalid codes");
        for (int m = 0; m < 16; m++) begin
            decode(thermometer(m) | bit_at(m + 1) | bit_at(m + 2), 6'd5, 6'd5);
            check($sformatf("two agreeing ones pairs at %0d invalid", m), decoder_valid == 1'b0);
            decode(thermometer(m) & ~bit_at(m - 7) & ~bit_at(m - 6), 6'd5, 6'd5);
            check($sformatf("two agreeing zeros pairs at %0d invalid", m), decoder_valid == 1'b0);
            decode(thermometer(m) ^ bit_at(m - 3) ^ bit_at(m + 5), 6'd5, 6'd5);
            check($sformatf("broken run at %0d invalid", m), decoder_valid == 1'b0);
        end
        decode(16'h0000, 6'd5, 6'd5);
        check("all zeros invalid", decoder_valid == 1'b0);
        decode(16'hFFFF, 6'd5, 6'd5);
        check("all ones invalid", decoder_valid == 1'b0);
        decode((thermometer(4) | bit_at(5)) & ~bit_at(-2), 6'd5, 6'd5);
        check("ones pair and zeros pair invalid", decoder_valid == 1'b0);

        // Pick the capture by the fraction
        $display("latency: count capture choice");
        decode(thermometer(7), 6'd9, 6'd7);
        check("fraction 7 takes the tap 10 capture", decoder_phase == 8'h77);
        decode(thermometer(8), 6'd8, 6'd3);
        check("fraction 8 takes the tap 6 capture less one", decoder_phase == 8'h78);
        decode(thermometer(15), 6'd8, 6'd2);
        check("fraction 15 takes the tap 6 capture less one", decoder_phase == 8'h7F);
        decode(thermometer(0), 6'd1, 6'd8);
        check("fraction 0 takes the tap 10 capture", decoder_phase == 8'h80);
        decode(thermometer(12), 6'd0, 6'd5);
        check("count wraps below zero", decoder_phase == 8'hFC);

        // Difference successive words
        $display("latency: frequency word");
        decode(thermometer(3), 6'd5, 6'd5);
        decode(thermometer(3), 6'd5, 6'd5);
        check("stopped ring reads -256", decoder_frequency == -10'sd256 && decoder_frequency_valid);
        decode(thermometer(3), 6'd21, 6'd21);
        check("matched ring reads 0", decoder_frequency == 10'sd0);
        decode(thermometer(6), 6'd37, 6'd37);
        check("fast ring reads +3", decoder_frequency == 10'sd3);
        decode(thermometer(1), 6'd37, 6'd37);
        check("slow ring reads -261", decoder_frequency == -10'sd261);
        decode(thermometer(1), 6'd21, 6'd21);
        check("ring at three times wraps to -512", decoder_frequency == -10'sd512);
        decode(16'h0000, 6'd5, 6'd5);
        check("invalid code clears frequency valid", decoder_frequency_valid == 1'b0);

        // Form the odd phase error
        $display("latency: phase error");
        decoder_target = 8'h32;
        decode(thermometer(2), 6'd3, 6'd3);
        check("on the boundary, late side reads +1", decoder_error == 9'sd1);
        decode(thermometer(1), 6'd3, 6'd3);
        check("on the boundary, early side reads -1", decoder_error == -9'sd1);
        decode(thermometer(7), 6'd3, 6'd3);
        check("5 LSB late reads +11", decoder_error == 9'sd11);
        decode(thermometer(13), 6'd3, 6'd3);
        check("5 LSB early reads -9", decoder_error == -9'sd9);
        decoder_target = 8'h02;
        decode(thermometer(2), 6'd15, 6'd15);
        check("error wraps at 8 bits", decoder_error == -9'sd31);

        // Reach both gain pages through the same addresses
        $display("latency: gain page");
        register_write(CONTROL, GAIN_PAGE);
        register_read(CONTROL, data);
        check("gain page bit read-back", data == GAIN_PAGE);
        for (int k = 0; k < 4; k++) begin
            register_read(4'(TDC_PROPORTIONAL + k), data);
            check($sformatf("in-lock gain %0d reset value", k), data == LOCK_RESET[8 * k +: 8]);
            register_write(4'(TDC_PROPORTIONAL + k), 8'(8'hA1 + k));
        end
        register_write(CONTROL, 8'h00);
        for (int k = 0; k < 4; k++) begin
            register_read(4'(TDC_PROPORTIONAL + k), data);
            check($sformatf("acquisition gain %0d untouched", k), data == ACQUISITION_RESET[8 * k +: 8]);
        end
        register_write(CONTROL, GAIN_PAGE);
        for (int k = 0; k < 4; k++) begin
            register_read(4'(TDC_PROPORTIONAL + k), data);
            check($sformatf("in-lock gain %0d written", k), data == 8'(8'hA1 + k));
            register_write(4'(TDC_PROPORTIONAL + k), LOCK_RESET[8 * k +: 8]);
        end
        check("in-lock gains reach the filter", dut.filter.tdc_proportional_lock == 8'd16 &&
              dut.filter.bang_integral_lock == 8'd24 && dut.filter.tdc_proportional == 8'd6);
        register_write(CONTROL, 8'h00);

        // Configure manual mode with an integer gain
        $display("latency: manual start");
        sample(thermometer(2), 6'd3);
        register_write(BAND, 8'd5);
        register_write(FINE, 8'd100);
        register_write(TARGET, 8'h32);
        register_write(GAIN_SCALE, 8'd64);
        register_write(TDC_PROPORTIONAL, 8'd16);
        register_write(TDC_INTEGRAL, 8'd0);
        register_write(START_WAIT, 8'd4);
        check("bias still off before enable", bias_enable == 1'b0);
        register_write(CONTROL, 8'b0000_1011);

        // Check start order
        fork
            begin
                wait (bias_enable);
                check("ring held while bias starts", ring_start == 1'b0 && divider_reset_n == 1'b0);
                wait (ring_start);
                check("divider held while ring starts", divider_reset_n == 1'b0 && bias_enable);
                wait (divider_reset_n);
                check("bias and ring on at divider start", bias_enable && ring_start);
                wait (dut.closed);
            end
            begin
                repeat (40) @(posedge ref_clock);
                check("loop closes", 1'b0);
            end
        join_any
        disable fork;
        check("band follows register", band == 4'd5);
        register_read(BAND_READ, data);
        check("band read-back", data == 8'd5);
        register_read(GAIN_SCALE_READ, data);
        check("gain scale read-back", data == 8'd64);
        register_read(STATUS, data);
        check("status shows closed TDC loop", data == 8'h20);
        register_read(FINE_READ, data);
        check("fine read-back at lock point", data == 8'd99 && fine == 8'd99);
        register_read(PHASE_READ, data);
        check("phase word read-back", data == 8'h32);

        // Measure latency to the fine code
        $display("latency: sample to fine code");
        latency("early by one", thermometer(1), 6'd3, 8'd101);
        latency("late by one", thermometer(2), 6'd3, 8'd99);
        latency("late by five", thermometer(6), 6'd3, 8'd91);
        latency("late count corrected", thermometer(10), 6'd4, 8'd83);
        latency("early by nine", thermometer(9), 6'd2, 8'd117);
        check("outputs known in loop", outputs_known());

        // Check direction with nominal gains
        $display("latency: correction sign at nominal gains");
        register_write(TDC_PROPORTIONAL, 8'd12);
        register_write(TDC_INTEGRAL, 8'd12);
        sample(thermometer(6), 6'd3);
        repeat (3) @(posedge ref_clock);
        #1;
        integrator_before = dut.filter.integrator;
        fine_before       = fine;
        repeat (20) @(posedge ref_clock);
        #1;
        $display("  fast DCO: fine %0d -> %0d", fine_before, fine);
        check("fast DCO lowers integrator", dut.filter.integrator < integrator_before);
        check("fast DCO lowers fine code", fine < fine_before);
        sample(thermometer(13), 6'd3);
        repeat (3) @(posedge ref_clock);
        #1;
        integrator_before = dut.filter.integrator;
        fine_before       = fine;
        repeat (20) @(posedge ref_clock);
        #1;
        $display("  slow DCO: fine %0d -> %0d", fine_before, fine);
        check("slow DCO raises integrator", dut.filter.integrator > integrator_before);
        check("slow DCO raises fine code", fine > fine_before);

        // Hold the integrator on invalid codes
        $display("latency: invalid codes in the loop");
        register_write(INVALID_COUNT, 8'd0);
        sample(thermometer(5) | bit_at(6) | bit_at(7), 6'd3);
        repeat (3) @(posedge ref_clock);
        #1;
        integrator_before = dut.filter.integrator;
        repeat (4) @(posedge ref_clock);
        #1;
        check("invalid code holds integrator", dut.filter.integrator == integrator_before);
        sample(thermometer(2), 6'd3);
        repeat (3) @(posedge ref_clock);
        register_read(INVALID_COUNT, data);
        $display("  invalid-code count %0d", data);
        check("invalid codes counted", data == 8'd8);

        // Follow the phase 2 flop in bang-bang mode
        $display("latency: bang-bang mode");
        register_write(CONTROL, 8'b0000_1101);
        sample(16'hFFFF, 6'd3);
        repeat (3) @(posedge ref_clock);
        #1;
        integrator_before = dut.filter.integrator;
        repeat (10) @(posedge ref_clock);
        #1;
        check("bang-bang late lowers integrator", dut.filter.integrator < integrator_before);
        register_read(STATUS, data);
        check("status shows bang-bang", data == 8'h30);
        sample(16'h0000, 6'd3);
        repeat (3) @(posedge ref_clock);
        #1;
        integrator_before = dut.filter.integrator;
        repeat (10) @(posedge ref_clock);
        #1;
        check("bang-bang early raises integrator", dut.filter.integrator > integrator_before);

        // Return to reset
        $display("latency: reset again");
        reset_n = 1'b0;
        #1;
        check("outputs known in second reset", outputs_known());
        check("outputs idle in second reset",
              bias_enable == 1'b0 && ring_start == 1'b0 && divider_reset_n == 1'b0 && lock == 1'b0 && fault == 1'b0);

        $display("latency: %0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "latency: %0d checks failed", failed);
        $finish;
    end

endmodule
