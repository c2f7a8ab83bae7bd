// Start-up sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic       ref_clock,
    input  logic       reset_n,
    input  logic       enable,
    input  logic       manual,
    input  logic [7:0] start_wait,
    output logic       bias_enable,
    output logic       ring_start,
    output logic       divider_reset_n,
    output logic       search_start,
    output logic       closed,
    output logic [7:0] target
);

    typedef enum logic [2:0] {
        OFF,
        BIAS,
        RING,
        DIVIDER,
        SEARCH,
        CLOSED
    } state_t;

    localparam logic [7:0] RING_WAIT    = 8'd1;
    localparam logic [7:0] DIVIDER_WAIT = 8'd2;

    state_t     state;
    state_t     state_next;
    logic [7:0] wait_count;
    logic       wait_done;

    // Step through bias, ring and divider start
    // Without manual mode the sequence now stops at band search, which reports no result yet.
    always_comb begin
        case (state)
            BIAS:    wait_done = wait_count >= start_wait;
            RING:    wait_done = wait_count >= RING_WAIT;
            DIVIDER: wait_done = wait_count >= DIVIDER_WAIT;
            default: wait_done = 1'b0;
        endcase

        state_next = state;
        if (!enable)
            state_next = OFF;
        else
            case (state)
                OFF:     state_next = BIAS;
                BIAS:    if (wait_done) state_next = RING;
                RING:    if (wait_done) state_next = DIVIDER;
                DIVIDER:
                    if (wait_done && manual)
                        state_next = CLOSED;
                    else if (wait_done)
                        state_next = SEARCH;
                default: ;
            endcase
    end

    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            state      <= OFF;
            wait_count <= '0;
        end else begin
            state      <= state_next;
            if (state_next != state)
                wait_count <= '0;
            else if (wait_count != 8'hFF)
                wait_count <= wait_count + 8'd1;
        end

    // Register the analog controls
    // These go straight to the bias, ring and dividers, so they come from flops to keep them free of glitches.
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            bias_enable     <= 1'b0;
            ring_start      <= 1'b0;
            divider_reset_n <= 1'b0;
        end else begin
            bias_enable     <= state_next != OFF;
            ring_start      <= state_next != OFF && state_next != BIAS;
            divider_reset_n <= state_next == DIVIDER || state_next == SEARCH || state_next == CLOSED;
        end

    // Decode loop states
    assign search_start = state == SEARCH;
    assign closed       = state == CLOSED;
    assign target       = 8'd2;

endmodule
