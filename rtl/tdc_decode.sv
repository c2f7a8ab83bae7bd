// TDC code decoder
`timescale 1ns / 1ps

module tdc_decode (
    input  logic              ref_clock,
    input  logic              reset_n,
    input  logic [15:0]       code,
    input  logic [5:0]        count_early,
    input  logic [5:0]        count_late,
    input  logic [7:0]        target,
    output logic              valid,
    output logic              phase2,
    output logic [7:0]        phase_word,
    output logic signed [8:0] phase_error,
    output logic signed [9:0] frequency_word,
    output logic              frequency_valid,
    output logic signed [9:0] count_word
);

    logic [15:0] code_held;
    logic [5:0]  early_held;
    logic [5:0]  late_held;
    logic [3:0]  fraction;
    logic        code_valid;
    logic [5:0]  count_corrected;
    logic [9:0]  word;
    logic [9:0]  previous_word;
    logic        previous_valid;
    logic [7:0]  difference;
    logic [5:0]  previous_late;
    logic [7:0]  phase_next;

    // Capture code and count together
    // The sampler's outputs settle after ref_clock rises, so both are taken on the falling edge.
    always_ff @(negedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            code_held  <= '0;
            early_held <= '0;
            late_held  <= '0;
        end else begin
            code_held  <= code;
            early_held <= count_early;
            late_held  <= count_late;
        end

    // Find the top of the run of ones and check the pattern
    // An agreeing pair at the run boundary is a normal boundary code, so only a second
    // agreeing pair or a second run makes the code invalid.
    always_comb begin
        logic [4:0] run_ends;
        logic [4:0] agreeing_pairs;

        run_ends       = '0;
        agreeing_pairs = '0;
        fraction       = '0;
        for (int k = 0; k < 16; k++)
            if (code_held[k] && !code_held[(k + 1) % 16]) begin
                run_ends = run_ends + 5'd1;
                fraction = 4'(k);
            end
        for (int k = 0; k < 8; k++)
            if (code_held[k] == code_held[k + 8])
                agreeing_pairs = agreeing_pairs + 5'd1;
        code_valid = (run_ends == 5'd1) && (agreeing_pairs <= 5'd1);
    end

    // Pick the capture away from its race
    // Each capture races the phase flop of its own tap, so the fraction picks the tap farther from ref.
    // From fraction 8 on, the next tap 6 edge follows the next phase 0 edge, so that count is one high.
    assign count_corrected = fraction[3] ? early_held - 6'd1 : late_held;
    assign word            = {count_corrected, fraction};

    // Fall back on the tap 10 count where the code is invalid
    assign phase_next = code_valid ? word[7:0] : {late_held[3:0], 4'd0};
    assign difference = phase_next - target;

    // Register words for the filter
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            valid           <= 1'b0;
            phase2          <= 1'b0;
            phase_word      <= '0;
            phase_error     <= 9'sd1;
            frequency_word  <= '0;
            frequency_valid <= 1'b0;
            count_word      <= '0;
            previous_word   <= '0;
            previous_valid  <= 1'b0;
            previous_late   <= '0;
        end else begin
            valid           <= code_valid;
            phase2          <= code_held[2];
            phase_word      <= phase_next;
            phase_error     <= $signed({difference, 1'b1});
            frequency_word  <= $signed(word - previous_word - 10'd256);
            frequency_valid <= code_valid && previous_valid;
            count_word      <= $signed({late_held - previous_late, 4'd0} - 10'd256);
            previous_word   <= word;
            previous_valid  <= code_valid;
            previous_late   <= late_held;
        end

endmodule
