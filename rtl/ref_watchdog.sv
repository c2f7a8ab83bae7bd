// Reference watchdog
`timescale 1ns / 1ps

module ref_watchdog (
    input  logic count3,
    input  logic reset_n,
    input  logic ref_clock,
    output logic reference_missing,
    output logic reference_lost,
    output logic too_fast
);

    localparam logic [3:0] FAST_PERIODS    = 4'd3;
    localparam logic [3:0] MISSING_PERIODS = 4'd5;
    localparam logic [2:0] RETURN_EDGES    = 3'd7;

    logic       reference_toggle;
    logic [2:0] toggle_sync;
    logic       reference_seen;
    logic [3:0] periods;
    logic [2:0] returned;
    logic       fast;
    logic [1:0] missing_sync;
    logic [1:0] fast_sync;

    // Mark every reference edge for the ring's clock
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n)
            reference_toggle <= 1'b0;
        else
            reference_toggle <= !reference_toggle;

    // Count count[3] periods between reference edges, saturating
    // The count cannot alias, so a ring three or more times too fast reads too fast whatever
    // the wrapped frequency word says. A missing reference is kept until eight edges have
    // returned, so the reference-clocked logic sees it for several references.
    assign reference_seen = toggle_sync[2] != toggle_sync[1];

    always_ff @(posedge count3 or negedge reset_n)
        if (!reset_n) begin
            toggle_sync       <= '0;
            periods           <= '0;
            returned          <= '0;
            fast              <= 1'b0;
            reference_missing <= 1'b0;
        end else begin
            toggle_sync <= {toggle_sync[1:0], reference_toggle};
            if (reference_seen) begin
                periods <= 4'd1;
                fast    <= periods > FAST_PERIODS;
                if (reference_missing) begin
                    returned <= returned + 3'd1;
                    if (returned == RETURN_EDGES)
                        reference_missing <= 1'b0;
                end
            end else begin
                if (periods != 4'hF)
                    periods <= periods + 4'd1;
                if (periods + 4'd1 >= MISSING_PERIODS) begin
                    reference_missing <= 1'b1;
                    returned          <= '0;
                end
            end
        end

    // Bring both flags to the reference clock
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            missing_sync <= '0;
            fast_sync    <= '0;
        end else begin
            missing_sync <= {missing_sync[0], reference_missing};
            fast_sync    <= {fast_sync[0], fast};
        end

    assign reference_lost = missing_sync[1];
    assign too_fast       = fast_sync[1];

endmodule
