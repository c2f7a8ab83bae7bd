// Fine-code gain calibration
`timescale 1ns / 1ps

module gain_cal (
    input  logic               ref_clock,
    input  logic               reset_n,
    input  logic               run,
    input  logic               bang_bang,
    input  logic signed [16:0] low_sum,
    input  logic signed [16:0] middle_sum,
    input  logic               middle_valid,
    input  logic signed [16:0] high_sum,
    input  logic signed [9:0]  frequency_word,
    input  logic               frequency_valid,
    input  logic signed [9:0]  count_word,
    output logic [7:0]         code,
    output logic [7:0]         gain_scale,
    output logic               done,
    output logic               cal_fail
);

    localparam logic [7:0] SCALE_NOMINAL = 8'd64;
    localparam logic [9:0] SCALE_MIN     = 10'd32;
    localparam logic [9:0] SCALE_MAX     = 10'd128;
    localparam logic [4:0] CODE_WAIT     = 5'd8;

    // The nominal gain is 0.128 LSB a reference per code (320 kHz at 640 MHz), so a span of
    // 64 codes summed over N references reads 8.192 N, and the scale is 64 times that over the
    // measured sum: 524.288 N.
    localparam logic [16:0] SCALE_TDC  = 17'd8389;
    localparam logic [16:0] SCALE_BANG = 17'd16777;

    typedef enum logic [3:0] {
        IDLE,
        FIRST,
        LOW,
        HIGH,
        SCALE,
        SECOND,
        TRIM,
        TRIM_DIVIDE,
        FOUND
    } state_t;

    state_t             state;
    logic [7:0]         low_code;
    logic [7:0]         base;
    logic               long_windows;
    logic signed [16:0] span_low;
    logic [16:0]        span;
    logic               span_good;
    logic               negative;
    logic signed [10:0] corrected;
    logic               lower_half;
    logic               upper_half;

    logic               meter_start;
    logic [7:0]         meter_length;
    logic               meter_done;
    logic signed [16:0] meter_sum;

    logic               divide_start;
    logic [23:0]        numerator;
    logic [16:0]        denominator;
    logic               divide_done;
    logic [9:0]         quotient;

    frequency_meter meter (
        .ref_clock       (ref_clock),
        .reset_n         (reset_n),
        .start           (meter_start),
        .wait_refs       (CODE_WAIT),
        .length          (meter_length),
        .frequency_word  (frequency_word),
        .frequency_valid (frequency_valid),
        .count_word      (count_word),
        .done            (meter_done),
        .sum             (meter_sum)
    );

    ratio_divider #(
        .NUMERATOR_WIDTH   (24),
        .DENOMINATOR_WIDTH (17),
        .QUOTIENT_WIDTH    (10)
    ) divider (
        .ref_clock   (ref_clock),
        .reset_n     (reset_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    // Signed code offset from the quotient, clamped to the fine range
    assign corrected = negative ? $signed({3'd0, base}) - $signed({1'b0, quotient})
                                : $signed({3'd0, base}) + $signed({1'b0, quotient});

    function automatic logic [7:0] clamp_code(input logic signed [10:0] value);
        if (value < 0)
            return 8'd0;
        else if (value > 11'sd255)
            return 8'd255;
        else
            return value[7:0];
    endfunction

    function automatic logic [23:0] magnitude(input logic signed [16:0] value);
        return (value < 0) ? 24'(-value) : 24'(value);
    endfunction

    assign done = state == FOUND;

    // Halves of the band's range that hold the target, from the sums at codes 0, 128 and 255
    // A ring's frequency bends over the fine range (its slope halves from code 0 to 255 on
    // the ring on vring), so a line through the ends alone put the first correction, and
    // with it the 64 codes that calibration measures, some 40 codes from the lock code.
    assign lower_half = middle_valid && low_sum < 0 && middle_sum >= 0;
    assign upper_half = middle_valid && middle_sum < 0 && high_sum > middle_sum;

    // Correct, measure 64 codes about the correction, scale, correct again
    // Count-only words in bang-bang mode resolve 16 LSB at each end of a window, so the
    // windows are twice as long and a last correction is taken over 128 references.
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            state        <= IDLE;
            code         <= 8'd128;
            gain_scale   <= SCALE_NOMINAL;
            cal_fail     <= 1'b0;
            low_code     <= '0;
            base         <= '0;
            long_windows <= 1'b0;
            span_low     <= '0;
            span         <= '0;
            span_good    <= 1'b0;
            negative     <= 1'b0;
            meter_start  <= 1'b0;
            meter_length <= 8'd16;
            divide_start <= 1'b0;
            numerator    <= '0;
            denominator  <= '0;
        end else begin
            meter_start  <= 1'b0;
            divide_start <= 1'b0;
            if (!run)
                state <= IDLE;
            else
                case (state)
                    IDLE: begin
                        state        <= FIRST;
                        cal_fail     <= 1'b0;
                        gain_scale   <= SCALE_NOMINAL;
                        long_windows <= bang_bang;
                        meter_length <= bang_bang ? 8'd32 : 8'd16;
                        negative     <= 1'b0;
                        divide_start <= 1'b1;
                        if (lower_half) begin
                            base        <= 8'd0;
                            numerator   <= 24'd128 * magnitude(low_sum) + (magnitude(middle_sum - low_sum) >> 1);
                            denominator <= 17'(middle_sum - low_sum);
                        end else if (upper_half) begin
                            base        <= 8'd128;
                            numerator   <= 24'd127 * magnitude(middle_sum) + (magnitude(high_sum - middle_sum) >> 1);
                            denominator <= 17'(high_sum - middle_sum);
                        end else begin
                            base        <= 8'd0;
                            numerator   <= (low_sum >= 0) ? 24'd0
                                           : 24'd255 * magnitude(low_sum) + (magnitude(high_sum - low_sum) >> 1);
                            denominator <= 17'(high_sum - low_sum);
                        end
                    end
                    FIRST:
                        if (divide_done) begin
                            state       <= LOW;
                            code        <= (clamp_code(corrected) < 8'd32)  ? 8'd0 :
                                           (clamp_code(corrected) > 8'd223) ? 8'd191 :
                                                                              clamp_code(corrected) - 8'd32;
                            meter_start <= 1'b1;
                        end
                    LOW:
                        if (meter_done) begin
                            state       <= HIGH;
                            span_low    <= meter_sum;
                            low_code    <= code;
                            code        <= code + 8'd64;
                            meter_start <= 1'b1;
                        end
                    HIGH:
                        if (meter_done) begin
                            state        <= SCALE;
                            span         <= 17'(meter_sum - span_low);
                            span_good    <= meter_sum > span_low;
                            code         <= low_code;
                            numerator    <= 24'(long_windows ? SCALE_BANG : SCALE_TDC) + 24'(17'(meter_sum - span_low) >> 1);
                            denominator  <= 17'(meter_sum - span_low);
                            divide_start <= 1'b1;
                        end
                    SCALE:
                        if (divide_done) begin
                            state <= SECOND;
                            if (!span_good || quotient < SCALE_MIN || quotient > SCALE_MAX) begin
                                cal_fail   <= 1'b1;
                                gain_scale <= SCALE_NOMINAL;
                            end else
                                gain_scale <= quotient[7:0];
                            negative     <= span_low > 0;
                            base         <= low_code;
                            numerator    <= 24'd64 * magnitude(span_low) + 24'(span >> 1);
                            denominator  <= span;
                            divide_start <= span_good;
                            if (!span_good) begin
                                if (long_windows)
                                    state <= TRIM;
                                else
                                    state <= FOUND;
                                code         <= low_code + 8'd32;
                                meter_length <= 8'd128;
                                meter_start  <= long_windows;
                            end
                        end
                    SECOND:
                        if (divide_done) begin
                            code <= clamp_code(corrected);
                            base <= clamp_code(corrected);
                            if (long_windows) begin
                                state        <= TRIM;
                                meter_length <= 8'd128;
                                meter_start  <= 1'b1;
                            end else
                                state <= FOUND;
                        end
                    TRIM:
                        if (meter_done) begin
                            if (!span_good)
                                state <= FOUND;
                            else begin
                                state        <= TRIM_DIVIDE;
                                negative     <= meter_sum > 0;
                                numerator    <= 24'd16 * magnitude(meter_sum) + 24'(span >> 1);
                                denominator  <= span;
                                divide_start <= 1'b1;
                            end
                        end
                    TRIM_DIVIDE:
                        if (divide_done) begin
                            state <= FOUND;
                            code  <= clamp_code(corrected);
                        end
                    default: ;
                endcase
        end

endmodule
