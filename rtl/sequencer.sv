// Start-up sequencer
`timescale 1ns / 1ps

module sequencer (
    input  logic              ref_clock,
    input  logic              reset_n,
    input  logic              enable,
    input  logic              manual,
    input  logic [7:0]        start_wait,
    input  logic              search_done,
    input  logic              band_fail,
    input  logic              cal_done,
    input  logic              loss_of_lock,
    input  logic              reference_gap,
    input  logic signed [9:0] count_word,
    input  logic [7:0]        phase_word,
    output logic              bias_enable,
    output logic              ring_start,
    output logic              divider_reset_n,
    output logic              search_run,
    output logic              cal_run,
    output logic              closed,
    output logic              active,
    output logic              restart,
    output logic              ring_restart,
    output logic              ring_dead,
    output logic [7:0]        target
);

    typedef enum logic [3:0] {
        OFF,
        BIAS,
        RING,
        DIVIDER,
        SEARCH,
        CALIBRATE,
        CLOSED,
        FAILED,
        RESTART,
        START_PULSE
    } state_t;

    localparam logic [7:0] RING_WAIT    = 8'd1;
    localparam logic [7:0] DIVIDER_WAIT = 8'd2;
    localparam logic [7:0] PULSE_WAIT   = 8'd2;
    localparam logic [2:0] STILL_REFS   = 3'd4;
    localparam logic [1:0] PULSES_MAX   = 2'd3;
    localparam logic [7:0] LOCK_PHASE   = 8'd2;

    state_t     state;
    state_t     state_next;
    logic [7:0] wait_count;
    logic       wait_done;
    logic       running;
    logic [2:0] still_count;
    logic       ring_stopped;
    logic       gap_in_search;
    logic [1:0] pulses;

    // Watch for a stopped ring and a lost reference
    // A latched ring also stops count[3], which clocks the watchdog, so only the
    // reference-clocked count can see it: a count that has not moved over four references.
    // Three start pulses that leave the ring stopped end the sequence as a band failure.
    // Each reference gap restarts the sequence, even one that follows another before the
    // watchdog's missing flag has cleared. Band search measures again across a gap, so a gap
    // during the search is kept and restarts the sequence once the search has found its band.
    // A search that fails stays failed.
    assign running      = state == SEARCH || state == CALIBRATE || state == CLOSED;
    assign ring_stopped = still_count >= STILL_REFS;

    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            still_count   <= '0;
            gap_in_search <= 1'b0;
            pulses        <= '0;
            ring_dead     <= 1'b0;
        end else begin
            gap_in_search <= state == SEARCH && state_next == SEARCH && (gap_in_search || reference_gap);
            if (!running || state_next != state || count_word != -10'sd256)
                still_count <= '0;
            else if (!ring_stopped)
                still_count <= still_count + 3'd1;
            if (state == OFF) begin
                pulses    <= '0;
                ring_dead <= 1'b0;
            end else if (state == CLOSED)
                pulses <= '0;
            else if (state_next == START_PULSE && state != START_PULSE)
                pulses <= pulses + 2'd1;
            if (running && ring_stopped && pulses == PULSES_MAX)
                ring_dead <= 1'b1;
        end

    // Step from bias to lock, and back to band search on a fault
    always_comb begin
        case (state)
            BIAS:        wait_done = wait_count >= start_wait;
            RING:        wait_done = wait_count >= RING_WAIT;
            DIVIDER:     wait_done = wait_count >= DIVIDER_WAIT;
            START_PULSE: wait_done = wait_count >= PULSE_WAIT;
            default:     wait_done = 1'b0;
        endcase

        state_next = state;
        if (!enable)
            state_next = OFF;
        else if (running && state == SEARCH && band_fail)
            state_next = FAILED;
        else if (running && ring_stopped && pulses == PULSES_MAX)
            state_next = FAILED;
        else if (running && ring_stopped)
            state_next = START_PULSE;
        else if (running && state != SEARCH && reference_gap && manual)
            state_next = DIVIDER;
        else if (running && state != SEARCH && reference_gap)
            state_next = RESTART;
        else
            case (state)
                OFF:         state_next = BIAS;
                BIAS:        if (wait_done) state_next = RING;
                RING:        if (wait_done) state_next = DIVIDER;
                DIVIDER:
                    if (wait_done && manual)
                        state_next = CLOSED;
                    else if (wait_done)
                        state_next = SEARCH;
                SEARCH:
                    if (search_done && (gap_in_search || reference_gap))
                        state_next = RESTART;
                    else if (search_done)
                        state_next = CALIBRATE;
                CALIBRATE:   if (cal_done) state_next = CLOSED;
                CLOSED:      if (loss_of_lock && !manual) state_next = RESTART;
                RESTART:     state_next = SEARCH;
                START_PULSE: if (wait_done) state_next = RING;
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

    // Take the nearest phase 2 boundary as the target when the loop closes
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n)
            target <= LOCK_PHASE;
        else if (state_next == CLOSED && state != CLOSED)
            target <= ((phase_word - LOCK_PHASE + 8'd8) & 8'hF0) + LOCK_PHASE;

    // Register the analog controls
    // These go straight to the bias, ring and dividers, so they come from flops to keep them free of glitches.
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            bias_enable     <= 1'b0;
            ring_start      <= 1'b0;
            divider_reset_n <= 1'b0;
        end else begin
            bias_enable     <= state_next != OFF;
            ring_start      <= state_next != OFF && state_next != BIAS && state_next != START_PULSE;
            divider_reset_n <= state_next != OFF && state_next != BIAS && state_next != RING;
        end

    // Decode loop states
    assign search_run   = running || state == FAILED;
    assign cal_run      = state == CALIBRATE;
    assign closed       = state == CLOSED;
    assign active       = running;
    assign restart      = state == RESTART || state == START_PULSE;
    assign ring_restart = state == START_PULSE && wait_count == '0;

endmodule
