// Reference watchdog
`timescale 1ns / 1ps

module ref_watchdog (
    input  logic count3,
    input  logic reset_n,
    input  logic ref_clock,
    output logic reference_missing,
    output logic reference_lost,
    output logic reference_gap,
    output logic too_fast
);

    localparam logic [3:0] FAST_PERIODS    = 4'd3;
    localparam logic [3:0] MISSING_PERIODS = 4'd8;
    localparam logic [2:0] RETURN_EDGES    = 3'd7;

    logic [2:0] reference_count;
    logic [2:0] count_next;
    logic [2:0] reference_gray;
    logic [2:0] gray_sync [3];
    logic       reference_seen;
    logic [3:0] periods;
    logic       long_interval;
    logic       long_before;
    logic [2:0] returned;
    logic       fast;
    logic       gap_toggle;
    logic [1:0] missing_sync;
    logic [1:0] fast_sync;
    logic [2:0] gap_sync;

    // Count reference edges in Gray code for the ring's clock
    // A ring slower than the target clocks the watchdog less often than the reference, so
    // several reference edges can fall between two count[3] edges, and a Gray count still
    // shows that any did.
    assign count_next = reference_count + 3'd1;

    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            reference_count <= '0;
            reference_gray  <= '0;
        end else begin
            reference_count <= count_next;
            reference_gray  <= count_next ^ (count_next >> 1);
        end

    // Count count[3] periods between reference edges, saturating at the missing count
    // The count cannot alias, so a ring three or more times too fast reads too fast whatever
    // the wrapped frequency word says. Two long intervals in a row are needed, because the
    // interval that ends a short stop of the reference is long too. An interval that reaches
    // the missing count is a gap and never counts as long, so a slow reference gives one
    // verdict or the other at each edge, never both.
    // A missing reference is kept until eight edges have returned, so the reference-clocked
    // logic sees it, and each gap turns the gap toggle once.
    assign reference_seen = gray_sync[2] != gray_sync[1];
    assign long_interval  = periods > FAST_PERIODS && periods < MISSING_PERIODS;

    always_ff @(posedge count3 or negedge reset_n)
        if (!reset_n) begin
            gray_sync[0]      <= '0;
            gray_sync[1]      <= '0;
            gray_sync[2]      <= '0;
            periods           <= '0;
            long_before       <= 1'b0;
            returned          <= '0;
            fast              <= 1'b0;
            reference_missing <= 1'b0;
            gap_toggle        <= 1'b0;
        end else begin
            gray_sync[0] <= reference_gray;
            gray_sync[1] <= gray_sync[0];
            gray_sync[2] <= gray_sync[1];
            if (reference_seen) begin
                periods     <= 4'd1;
                long_before <= long_interval;
                fast        <= long_interval && long_before;
                if (reference_missing) begin
                    returned <= returned + 3'd1;
                    if (returned == RETURN_EDGES)
                        reference_missing <= 1'b0;
                end
            end else if (periods + 4'd1 == MISSING_PERIODS) begin
                periods           <= MISSING_PERIODS;
                reference_missing <= 1'b1;
                returned          <= '0;
                gap_toggle        <= !gap_toggle;
            end else if (periods != MISSING_PERIODS)
                periods <= periods + 4'd1;
        end

    // Bring the flags to the reference clock
    // The gap toggle becomes a pulse of one reference, which reaches the meters on the same
    // edge as the first frequency word that spans the gap.
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            missing_sync <= '0;
            fast_sync    <= '0;
            gap_sync     <= '0;
        end else begin
            missing_sync <= {missing_sync[0], reference_missing};
            fast_sync    <= {fast_sync[0], fast};
            gap_sync     <= {gap_sync[1:0], gap_toggle};
        end

    assign reference_lost = missing_sync[1];
    assign too_fast       = fast_sync[1];
    assign reference_gap  = gap_sync[2] != gap_sync[1];

endmodule
