// Lock detector
`timescale 1ns / 1ps

module lock_detect (
    input  logic              ref_clock,
    input  logic              reset_n,
    input  logic              closed,
    input  logic              bang_bang,
    input  logic signed [8:0] phase_error,
    input  logic              valid,
    input  logic [7:0]        phase_word,
    input  logic [7:0]        target,
    input  logic              phase2,
    output logic              lock,
    output logic              lock_gains,
    output logic              loss_of_lock
);

    localparam logic [7:0] LOCK_REFS   = 8'd128;
    localparam logic [4:0] TOGGLE_REFS = 5'd16;
    localparam logic [6:0] BAD_REFS    = 7'd64;
    localparam logic [4:0] GOOD_REFS   = 5'd16;
    localparam logic [7:0] BAD_PHASE   = 8'd8;
    localparam logic [7:0] SLIP        = 8'd16;
    localparam logic [8:0] FAR_ERROR   = 9'd4;
    localparam logic [7:0] REGAIN_REFS = 8'd128;
    localparam logic [4:0] RUN_REFS    = 5'd12;
    localparam logic [7:0] LOCK_PHASE  = 8'd2;

    logic       started;
    logic       mode_before;
    logic [7:0] word_before;
    logic       phase2_before;
    logic [4:0] since_toggle;
    logic [7:0] in_window;
    logic [6:0] bad_count;
    logic [4:0] good_run;
    logic       far_before;
    logic [7:0] settled_run;
    logic [7:0] lock_point;

    logic       tdc_good;
    logic       bang_good;
    logic       window_good;
    logic       lock_now;
    logic [7:0] boundary;
    logic [7:0] offset;
    logic signed [8:0] lock_error;
    logic [7:0] step;
    logic       bad;
    logic       far_off;
    logic       long_run;

    // Judge each reference for acquisition
    // TDC mode takes e on the two levels either side of the lock point, bang-bang mode the
    // count part of p held with the phase 2 flop toggling at least every 16 references.
    assign tdc_good    = valid && (phase_error == 9'sd1 || phase_error == -9'sd1);
    assign bang_good   = started && phase_word[7:4] == word_before[7:4] && since_toggle < TOGGLE_REFS;
    assign window_good = bang_bang ? bang_good : tdc_good;
    assign lock_now    = window_good && in_window + 8'd1 >= LOCK_REFS;

    // Judge each reference in lock against the point the window locked on
    // A bang-bang loop settles on whichever phase 2 boundary it reaches, which can be 16 LSB or more
    // from the target, so its lock point is the boundary nearest p as lock rises. The TDC window
    // closes only at the target.
    assign boundary = ((phase_word - LOCK_PHASE + 8'd8) & 8'hF0) + LOCK_PHASE;

    // Judge each reference for loss of lock, on p alone
    assign offset = phase_word - lock_point;
    assign step   = phase_word - word_before;
    assign bad    = ($signed(offset) > $signed(BAD_PHASE)) || ($signed(offset) < -$signed(BAD_PHASE)) ||
                    ($signed(step) >= $signed(SLIP)) || ($signed(step) <= -$signed(SLIP));

    // Judge each reference for the gain set, on e or on the phase 2 flop's run
    // Where the code is invalid, e moves in half-period steps and cannot see a DCO step before the
    // phase is 8 LSB off, so bang-bang mode also watches the phase 2 flop hold one level. A loop in
    // lock makes runs of 12 and more from its own jitter, so valid codes leave this to e.
    assign lock_error = $signed({offset, 1'b1});
    assign far_off    = (lock_error > $signed(FAR_ERROR)) || (lock_error < -$signed(FAR_ERROR));
    assign long_run   = bang_bang && !valid && phase2 == phase2_before && since_toggle >= RUN_REFS - 5'd2;

    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            started       <= 1'b0;
            mode_before   <= 1'b0;
            word_before   <= '0;
            phase2_before <= 1'b0;
            since_toggle  <= '0;
            in_window     <= '0;
            bad_count     <= '0;
            good_run      <= '0;
            lock          <= 1'b0;
            lock_point    <= '0;
            loss_of_lock  <= 1'b0;
        end else begin
            loss_of_lock  <= 1'b0;
            word_before   <= phase_word;
            phase2_before <= phase2;
            mode_before   <= bang_bang;
            started       <= closed;
            if (phase2 != phase2_before)
                since_toggle <= '0;
            else if (since_toggle != 5'h1F)
                since_toggle <= since_toggle + 5'd1;

            // A mode change restarts the window without a loss of lock
            if (!closed || bang_bang != mode_before) begin
                in_window <= '0;
                bad_count <= '0;
                good_run  <= '0;
                lock      <= 1'b0;
            end else if (!lock) begin
                in_window <= window_good ? in_window + 8'd1 : 8'd0;
                if (lock_now) begin
                    lock       <= 1'b1;
                    lock_point <= bang_bang ? boundary : target;
                end
                bad_count <= '0;
                good_run  <= '0;

            // Count bad references, cleared only by a run of good ones
            end else if (bad) begin
                good_run <= '0;
                if (bad_count + 7'd1 >= BAD_REFS) begin
                    lock         <= 1'b0;
                    loss_of_lock <= 1'b1;
                    bad_count    <= '0;
                    in_window    <= '0;
                end else
                    bad_count <= bad_count + 7'd1;
            end else if (good_run + 5'd1 >= GOOD_REFS) begin
                good_run  <= '0;
                bad_count <= '0;
            end else
                good_run <= good_run + 5'd1;
        end

    // Choose the gain set while lock is held
    // Two references more than 2 LSB off in a row, or a long run of the phase 2 flop, bring back the
    // acquisition gains without touching lock or its loss count, and 128 references that would pass the
    // lock window restore the in-lock gains.
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            lock_gains  <= 1'b0;
            far_before  <= 1'b0;
            settled_run <= '0;
        end else if (!closed || bang_bang != mode_before) begin
            lock_gains  <= 1'b0;
            far_before  <= 1'b0;
            settled_run <= '0;
        end else if (!lock) begin
            lock_gains  <= lock_now;
            far_before  <= 1'b0;
            settled_run <= '0;
        end else if (bad && bad_count + 7'd1 >= BAD_REFS) begin
            lock_gains  <= 1'b0;
            far_before  <= 1'b0;
            settled_run <= '0;
        end else begin
            far_before  <= far_off;
            if (lock_gains) begin
                if ((far_off && far_before) || long_run)
                    lock_gains <= 1'b0;
                settled_run <= '0;
            end else if (!window_good)
                settled_run <= '0;
            else if (settled_run + 8'd1 >= REGAIN_REFS) begin
                lock_gains  <= 1'b1;
                settled_run <= '0;
            end else
                settled_run <= settled_run + 8'd1;
        end

endmodule
