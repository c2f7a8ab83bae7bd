// Proportional-integral loop filter
`timescale 1ns / 1ps

module loop_filter (
    input  logic              ref_clock,
    input  logic              reset_n,
    input  logic              closed,
    input  logic              bang_bang,
    input  logic              lock_gains,
    input  logic [7:0]        preset,
    input  logic signed [8:0] phase_error,
    input  logic              valid,
    input  logic              phase2,
    input  logic [7:0]        gain_scale,
    input  logic [7:0]        tdc_proportional,
    input  logic [7:0]        tdc_integral,
    input  logic [7:0]        bang_proportional,
    input  logic [7:0]        bang_integral,
    input  logic [7:0]        tdc_proportional_lock,
    input  logic [7:0]        tdc_integral_lock,
    input  logic [7:0]        bang_proportional_lock,
    input  logic [7:0]        bang_integral_lock,
    output logic [7:0]        fine
);

    // Integrator and level carry 19 fraction bits of a code, so that an in-lock ki in eighths times
    // the gain scale (1/8192 times 1/64) still lands on a whole unit and steps alike for both signs of e.
    localparam logic [26:0] CODE_MAX   = 27'h7F80000;
    localparam logic [7:0]  FINE_RESET = 8'd128;

    logic [15:0]        tdc_proportional_scaled;
    logic [15:0]        tdc_integral_scaled;
    logic [15:0]        bang_proportional_scaled;
    logic [15:0]        bang_integral_scaled;
    logic [15:0]        tdc_proportional_lock_scaled;
    logic [15:0]        tdc_integral_lock_scaled;
    logic [15:0]        bang_proportional_lock_scaled;
    logic [15:0]        bang_integral_lock_scaled;

    logic [26:0]        integrator;
    logic [26:0]        level;
    logic [3:0]         dither;

    logic [24:0]        proportional_gain;
    logic [18:0]        integral_gain;
    logic               update;
    logic signed [35:0] proportional_product;
    logic signed [35:0] integral_product;
    logic signed [35:0] integrator_sum;
    logic signed [35:0] level_sum;
    logic [26:0]        integrator_next;
    logic [26:0]        level_next;
    logic [26:0]        level_used;
    logic [4:0]         dither_sum;

    function automatic logic [26:0] clamp(input logic signed [35:0] value);
        if (value < 0)
            return '0;
        else if (value > $signed({9'd0, CODE_MAX}))
            return CODE_MAX;
        else
            return value[26:0];
    endfunction

    // Scale gains ahead of the error
    // The products of register values are taken a reference early to keep the multiply by the error short.
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            tdc_proportional_scaled       <= '0;
            tdc_integral_scaled           <= '0;
            bang_proportional_scaled      <= '0;
            bang_integral_scaled          <= '0;
            tdc_proportional_lock_scaled  <= '0;
            tdc_integral_lock_scaled      <= '0;
            bang_proportional_lock_scaled <= '0;
            bang_integral_lock_scaled     <= '0;
        end else begin
            tdc_proportional_scaled       <= tdc_proportional * gain_scale;
            tdc_integral_scaled           <= tdc_integral * gain_scale;
            bang_proportional_scaled      <= bang_proportional * gain_scale;
            bang_integral_scaled          <= bang_integral * gain_scale;
            tdc_proportional_lock_scaled  <= tdc_proportional_lock * gain_scale;
            tdc_integral_lock_scaled      <= tdc_integral_lock * gain_scale;
            bang_proportional_lock_scaled <= bang_proportional_lock * gain_scale;
            bang_integral_lock_scaled     <= bang_integral_lock * gain_scale;
        end

    // Pick the gain set
    // In-lock gains count in eighths of the acquisition unit, hence three bits less of shift.
    always_comb
        case ({bang_bang, lock_gains})
            2'b00: begin
                proportional_gain = {tdc_proportional_scaled, 9'd0};
                integral_gain     = {tdc_integral_scaled, 3'd0};
            end
            2'b01: begin
                proportional_gain = {3'd0, tdc_proportional_lock_scaled, 6'd0};
                integral_gain     = {3'd0, tdc_integral_lock_scaled};
            end
            2'b10: begin
                proportional_gain = {bang_proportional_scaled, 9'd0};
                integral_gain     = {bang_integral_scaled, 3'd0};
            end
            default: begin
                proportional_gain = {3'd0, bang_proportional_lock_scaled, 6'd0};
                integral_gain     = {3'd0, bang_integral_lock_scaled};
            end
        endcase

    // Form both terms from the detector in use
    // An invalid TDC code leaves the filter untouched, while bang-bang mode reads the phase 2 flop alone.
    always_comb begin
        if (bang_bang) begin
            update               = 1'b1;
            proportional_product = phase2 ? $signed({11'd0, proportional_gain})
                                          : -$signed({11'd0, proportional_gain});
            integral_product     = phase2 ? $signed({17'd0, integral_gain})
                                          : -$signed({17'd0, integral_gain});
        end else begin
            update               = valid;
            proportional_product = $signed({11'd0, proportional_gain}) * phase_error;
            integral_product     = $signed({17'd0, integral_gain}) * phase_error;
        end
    end

    // Step integrator and output, positive error lowers the code
    assign integrator_sum  = $signed({9'd0, integrator}) - integral_product;
    assign integrator_next = clamp(integrator_sum);
    assign level_sum       = $signed({9'd0, integrator_next}) - proportional_product;
    assign level_next      = clamp(level_sum);

    // Dither the LSB from the top four fraction bits
    assign level_used = update ? level_next : level;
    assign dither_sum = {1'b0, dither} + {1'b0, level_used[18:15]};

    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            integrator <= {FINE_RESET, 19'd0};
            level      <= {FINE_RESET, 19'd0};
            dither     <= '0;
            fine       <= FINE_RESET;
        end else if (!closed) begin
            integrator <= {preset, 19'd0};
            level      <= {preset, 19'd0};
            dither     <= '0;
            fine       <= preset;
        end else begin
            if (update)
                integrator <= integrator_next;
            level  <= level_used;
            dither <= dither_sum[3:0];
            fine   <= level_used[26:19] + {7'd0, dither_sum[4]};
        end

endmodule
