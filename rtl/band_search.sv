// Band search
`timescale 1ns / 1ps

module band_search (
    input  logic               ref_clock,
    input  logic               reset_n,
    input  logic               run,
    input  logic               bang_bang,
    input  logic               too_fast,
    input  logic               reference_gap,
    input  logic signed [9:0]  frequency_word,
    input  logic               frequency_valid,
    input  logic signed [9:0]  count_word,
    output logic [3:0]         band,
    output logic [7:0]         code,
    output logic               done,
    output logic               band_fail,
    output logic signed [16:0] low_sum,
    output logic signed [16:0] middle_sum,
    output logic               middle_valid,
    output logic signed [16:0] high_sum
);

    localparam logic [3:0] BAND_START  = 4'd8;
    localparam logic [7:0] CODE_MIDDLE = 8'd128;
    localparam logic [7:0] CODE_LOW    = 8'd0;
    localparam logic [7:0] CODE_HIGH   = 8'd255;

    // A band switch settles within a reference, while a large code step leaves the DAC
    // a few LSB off for about 300 ns, so code steps wait eight references.
    localparam logic [4:0] BAND_WAIT = 5'd3;
    localparam logic [4:0] CODE_WAIT = 5'd8;

    typedef enum logic [2:0] {
        IDLE,
        BISECT,
        EDGES,
        DECIDE,
        FOUND,
        FAILED
    } state_t;

    state_t             state;
    logic [1:0]         step;
    logic [3:0]         settled;
    logic [3:0]         fast_band;
    logic signed [16:0] fast_low;
    logic signed [16:0] fast_high;
    logic signed [16:0] slow_low;
    logic signed [16:0] slow_high;
    logic signed [16:0] fast_middle;
    logic signed [16:0] slow_middle;
    logic               fast_seen;
    logic               slow_seen;
    logic [3:0]         slow_band;
    logic signed [16:0] fast_room;
    logic signed [16:0] slow_room;
    logic               measuring;
    logic               discard;
    logic               discarded;

    logic               meter_start;
    logic [4:0]         meter_wait;
    logic               meter_done;
    logic signed [16:0] meter_sum;

    frequency_meter meter (
        .ref_clock       (ref_clock),
        .reset_n         (reset_n),
        .start           (meter_start || discard),
        .wait_refs       (meter_wait),
        .length          ((bang_bang && state == EDGES) ? 8'd16 : 8'd8),
        .frequency_word  (frequency_word),
        .frequency_valid (frequency_valid),
        .count_word      (count_word),
        .done            (meter_done),
        .sum             (meter_sum)
    );

    // Room on the shorter side of each candidate's fine range
    assign fast_room = (fast_high < -fast_low) ? fast_high : -fast_low;
    assign slow_room = (slow_high < -slow_low) ? slow_high : -slow_low;

    assign done      = state == FOUND;
    assign band_fail = state == FAILED;

    // Drop the window that a reference gap reaches
    // The gap flag arrives with the first word that spans the gap, or with the result of a
    // window that ended on it, so the window in progress is measured again at the same band
    // and code. A second gap in one search leaves too little reference to trust.
    assign measuring = state == BISECT || state == EDGES;
    assign discard   = run && measuring && reference_gap && !too_fast;

    // Bisect at the middle code, then measure both candidates at the ends of their range
    // A positive sum means the ring runs fast, so the search keeps the bit and moves to
    // slower bands. The candidates are the slowest band found fast at code 128 and the
    // band below it, visited at code 0 first so that only one full-scale step is taken.
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            state       <= IDLE;
            step        <= '0;
            band        <= BAND_START;
            code        <= CODE_MIDDLE;
            settled     <= '0;
            fast_band   <= '0;
            fast_low    <= '0;
            fast_high   <= '0;
            slow_low    <= '0;
            slow_high   <= '0;
            fast_middle <= '0;
            slow_middle <= '0;
            fast_seen   <= 1'b0;
            slow_seen   <= 1'b0;
            slow_band   <= '0;
            low_sum     <= '0;
            middle_sum  <= '0;
            middle_valid <= 1'b0;
            high_sum    <= '0;
            meter_start <= 1'b0;
            meter_wait  <= BAND_WAIT;
            discarded   <= 1'b0;
        end else begin
            meter_start <= 1'b0;
            if (!run) begin
                state <= IDLE;
                band  <= BAND_START;
                code  <= CODE_MIDDLE;
            end else if (too_fast && state != FOUND) begin
                state <= FAILED;
            end else if (discard) begin
                discarded <= 1'b1;
                if (discarded)
                    state <= FAILED;
            end else
                case (state)
                    IDLE: begin
                        state       <= BISECT;
                        discarded   <= 1'b0;
                        step        <= 2'd3;
                        settled     <= '0;
                        fast_seen   <= 1'b0;
                        slow_seen   <= 1'b0;
                        middle_valid <= 1'b0;
                        band        <= BAND_START;
                        code        <= CODE_MIDDLE;
                        meter_wait  <= BAND_WAIT;
                        meter_start <= 1'b1;
                    end
                    BISECT:
                        if (meter_done) begin
                            // Keep the code-128 sums of the slowest fast band and the fastest
                            // slow band, one of which the search keeps, for calibration's first
                            // correction. In bang-bang mode the ends are summed over twice as
                            // many references, so these are doubled to match.
                            if (meter_sum >= 0) begin
                                settled     <= band;
                                fast_seen   <= 1'b1;
                                fast_middle <= bang_bang ? meter_sum <<< 1 : meter_sum;
                            end else if (!slow_seen || band < slow_band) begin
                                slow_seen   <= 1'b1;
                                slow_band   <= band;
                                slow_middle <= bang_bang ? meter_sum <<< 1 : meter_sum;
                            end
                            if (step == 2'd0) begin
                                fast_band   <= (meter_sum >= 0) ? ((band == 4'd15) ? 4'd14 : band)
                                                                : ((settled == 4'd15) ? 4'd14 : settled);
                                band        <= (meter_sum >= 0) ? ((band == 4'd15) ? 4'd14 : band)
                                                                : ((settled == 4'd15) ? 4'd14 : settled);
                                state       <= EDGES;
                                code        <= CODE_LOW;
                                meter_wait  <= CODE_WAIT;
                                meter_start <= 1'b1;
                            end else begin
                                step        <= step - 2'd1;
                                band        <= ((meter_sum >= 0) ? band : settled) | (4'd1 << (step - 2'd1));
                                meter_wait  <= BAND_WAIT;
                                meter_start <= 1'b1;
                            end
                        end
                    EDGES:
                        if (meter_done) begin
                            step <= step + 2'd1;
                            case (step)
                                2'd0: begin
                                    fast_low    <= meter_sum;
                                    band        <= fast_band + 4'd1;
                                    meter_wait  <= BAND_WAIT;
                                    meter_start <= 1'b1;
                                end
                                2'd1: begin
                                    slow_low    <= meter_sum;
                                    code        <= CODE_HIGH;
                                    meter_wait  <= CODE_WAIT;
                                    meter_start <= 1'b1;
                                end
                                2'd2: begin
                                    slow_high   <= meter_sum;
                                    band        <= fast_band;
                                    meter_wait  <= BAND_WAIT;
                                    meter_start <= 1'b1;
                                end
                                default: begin
                                    fast_high <= meter_sum;
                                    state     <= DECIDE;
                                end
                            endcase
                        end
                    DECIDE:
                        if (fast_room < 0 && slow_room < 0)
                            state <= FAILED;
                        else if (slow_room > fast_room) begin
                            state        <= FOUND;
                            band         <= fast_band + 4'd1;
                            low_sum      <= slow_low;
                            high_sum     <= slow_high;
                            middle_sum   <= slow_middle;
                            middle_valid <= slow_seen && slow_band == fast_band + 4'd1;
                        end else begin
                            state        <= FOUND;
                            band         <= fast_band;
                            low_sum      <= fast_low;
                            high_sum     <= fast_high;
                            middle_sum   <= fast_middle;
                            middle_valid <= fast_seen && settled == fast_band;
                        end
                    default: ;
                endcase
        end

endmodule
