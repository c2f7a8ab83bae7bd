// Proportional-integral loop filter
`timescale 1ns / 1ps

module loop_filter (
    input  logic              ref_clock,
    input  logic              reset_n,
    input  logic              closed,
    input  logic              bang_bang,
    input  logic [7:0]        preset,
    input  logic signed [8:0] phase_error,
    input  logic              valid,
    input  logic              phase2,
    input  logic [7:0]        gain_scale,
    input  logic [7:0]        tdc_proportional,
    input  logic [7:0]        tdc_integral,
    input  logic [7:0]        bang_proportional,
    input  logic [7:0]        bang_integral,
    output logic [7:0]        fine
);

    // Integrator and level carry 16 fraction bits of a code, so that ki times the gain scale
    // (1/1024 times 1/64) lands on a whole unit and steps alike for both signs of e.
    localparam logic [23:0] CODE_MAX   = 24'hFF0000;
    localparam logic [7:0]  FINE_RESET = 8'd128;

    logic [15:0]        tdc_proportional_scaled;
    logic [15:0]        tdc_integral_scaled;
    logic [15:0]        bang_proportional_scaled;
    logic [15:0]        bang_integral_scaled;

    logic [23:0]        integrator;
    logic [23:0]        level;
    logic [3:0]         dither;

    logic               update;
    logic signed [31:0] proportional_product;
    logic signed [31:0] integral_product;
    logic signed [31:0] integrator_sum;
    logic signed [31:0] level_sum;
    logic [23:0]        integrator_next;
    logic [23:0]        level_next;
    logic [23:0]        level_used;
    logic [4:0]         dither_sum;

    function automatic logic [23:0] clamp(input logic signed [31:0] value);
        if (value < 0)
            return 24'h000000;
        else if (value > $signed({8'd0, CODE_MAX}))
            return CODE_MAX;
        else
            return value[23:0];
    endfunction

    // Scale gains ahead of the error
    // The products of register values are taken a reference early to keep the multiply by the error short.
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            tdc_proportional_scaled  <= '0;
            tdc_integral_scaled      <= '0;
            bang_proportional_scaled <= '0;
            bang_integral_scaled     <= '0;
        end else begin
            tdc_proportional_scaled  <= tdc_proportional * gain_scale;
            tdc_integral_scaled      <= tdc_integral * gain_scale;
            bang_proportional_scaled <= bang_proportional * gain_scale;
            bang_integral_scaled     <= bang_integral * gain_scale;
        end

    // Form both terms from the detector in use
    // An invalid TDC code leaves the filter untouched, while bang-bang mode reads the phase 2 flop alone.
    always_comb begin
        if (bang_bang) begin
            update               = 1'b1;
            proportional_product = phase2 ? $signed({10'd0, bang_proportional_scaled, 6'd0})
                                          : -$signed({10'd0, bang_proportional_scaled, 6'd0});
            integral_product     = phase2 ? $signed({16'd0, bang_integral_scaled})
                                          : -$signed({16'd0, bang_integral_scaled});
        end else begin
            update               = valid;
            proportional_product = $signed({10'd0, tdc_proportional_scaled, 6'd0}) * phase_error;
            integral_product     = $signed({16'd0, tdc_integral_scaled}) * phase_error;
        end
    end

    // Step integrator and output, positive error lowers the code
    assign integrator_sum  = $signed({8'd0, integrator}) - integral_product;
    assign integrator_next = clamp(integrator_sum);
    assign level_sum       = $signed({8'd0, integrator_next}) - proportional_product;
    assign level_next      = clamp(level_sum);

    // Dither the LSB from the top four fraction bits
    assign level_used = update ? level_next : level;
    assign dither_sum = {1'b0, dither} + {1'b0, level_used[15:12]};

    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            integrator <= {FINE_RESET, 16'd0};
            level      <= {FINE_RESET, 16'd0};
            dither     <= '0;
            fine       <= FINE_RESET;
        end else if (!closed) begin
            integrator <= {preset, 16'd0};
            level      <= {preset, 16'd0};
            dither     <= '0;
            fine       <= preset;
        end else begin
            if (update)
                integrator <= integrator_next;
            level  <= level_used;
            dither <= dither_sum[3:0];
            fine   <= level_used[23:16] + {7'd0, dither_sum[4]};
        end

endmodule
