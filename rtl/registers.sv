// Register block
`timescale 1ns / 1ps

module registers (
    input  logic       ref_clock,
    input  logic       reset_n,
    input  logic [3:0] address,
    input  logic [7:0] write_data,
    input  logic       write,
    output logic [7:0] read_data,

    output logic       enable,
    output logic [1:0] mode,
    output logic       manual,
    output logic [3:0] band_setting,
    output logic [7:0] fine_setting,
    output logic [7:0] target_setting,
    output logic [7:0] scale_setting,
    output logic [7:0] tdc_proportional,
    output logic [7:0] tdc_integral,
    output logic [7:0] bang_proportional,
    output logic [7:0] bang_integral,
    output logic [7:0] tdc_proportional_lock,
    output logic [7:0] tdc_integral_lock,
    output logic [7:0] bang_proportional_lock,
    output logic [7:0] bang_integral_lock,
    output logic [7:0] start_wait,

    input  logic       lock,
    input  logic       loss_of_lock,
    input  logic       band_fail,
    input  logic       cal_fail,
    input  logic       bang_bang,
    input  logic       closed,
    input  logic       invalid_code,
    input  logic       reference_lost,
    input  logic       ring_restart,
    input  logic [3:0] band_in_use,
    input  logic [7:0] fine_in_use,
    input  logic [7:0] scale_in_use,
    input  logic [7:0] phase_word
);

    localparam logic [3:0] CONTROL           = 4'h0;
    localparam logic [3:0] BAND              = 4'h1;
    localparam logic [3:0] FINE              = 4'h2;
    localparam logic [3:0] TARGET            = 4'h3;
    localparam logic [3:0] GAIN_SCALE        = 4'h4;
    localparam logic [3:0] TDC_PROPORTIONAL  = 4'h5;
    localparam logic [3:0] TDC_INTEGRAL      = 4'h6;
    localparam logic [3:0] BANG_PROPORTIONAL = 4'h7;
    localparam logic [3:0] BANG_INTEGRAL     = 4'h8;
    localparam logic [3:0] START_WAIT        = 4'h9;
    localparam logic [3:0] STATUS            = 4'hA;
    localparam logic [3:0] INVALID_COUNT     = 4'hB;
    localparam logic [3:0] BAND_READ         = 4'hC;
    localparam logic [3:0] FINE_READ         = 4'hD;
    localparam logic [3:0] GAIN_SCALE_READ   = 4'hE;
    localparam logic [3:0] PHASE_READ        = 4'hF;

    logic       gain_page;
    logic       lock_lost;
    logic       reference_was_lost;
    logic       ring_restarted;
    logic [7:0] invalid_count;
    logic [7:0] status;

    // Write settings
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            enable                 <= 1'b0;
            mode                   <= 2'd0;
            manual                 <= 1'b0;
            gain_page              <= 1'b0;
            band_setting           <= 4'd8;
            fine_setting           <= 8'd128;
            target_setting         <= 8'd2;
            scale_setting          <= 8'd64;
            tdc_proportional       <= 8'd6;
            tdc_integral           <= 8'd6;
            bang_proportional      <= 8'd8;
            bang_integral          <= 8'd24;
            tdc_proportional_lock  <= 8'd16;
            tdc_integral_lock      <= 8'd24;
            bang_proportional_lock <= 8'd16;
            bang_integral_lock     <= 8'd24;
            start_wait             <= 8'd80;
        end else if (write)
            case (address)
                CONTROL:           {gain_page, manual, mode, enable} <= write_data[4:0];
                BAND:              band_setting <= write_data[3:0];
                FINE:              fine_setting <= write_data;
                TARGET:            target_setting <= write_data;
                GAIN_SCALE:        scale_setting <= write_data;
                TDC_PROPORTIONAL:
                    if (gain_page) tdc_proportional_lock <= write_data;
                    else           tdc_proportional <= write_data;
                TDC_INTEGRAL:
                    if (gain_page) tdc_integral_lock <= write_data;
                    else           tdc_integral <= write_data;
                BANG_PROPORTIONAL:
                    if (gain_page) bang_proportional_lock <= write_data;
                    else           bang_proportional <= write_data;
                BANG_INTEGRAL:
                    if (gain_page) bang_integral_lock <= write_data;
                    else           bang_integral <= write_data;
                START_WAIT:        start_wait <= write_data;
                default: ;
            endcase

    // Keep loss of lock until cleared
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n)
            lock_lost <= 1'b0;
        else if (loss_of_lock)
            lock_lost <= 1'b1;
        else if (write && address == STATUS && write_data[1])
            lock_lost <= 1'b0;

    // Keep a lost reference and a ring restart until cleared
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n) begin
            reference_was_lost <= 1'b0;
            ring_restarted     <= 1'b0;
        end else begin
            if (reference_lost)
                reference_was_lost <= 1'b1;
            else if (write && address == STATUS && write_data[6])
                reference_was_lost <= 1'b0;
            if (ring_restart)
                ring_restarted <= 1'b1;
            else if (write && address == STATUS && write_data[7])
                ring_restarted <= 1'b0;
        end

    // Count invalid codes, saturating
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n)
            invalid_count <= '0;
        else if (write && address == INVALID_COUNT)
            invalid_count <= '0;
        else if (invalid_code && invalid_count != 8'hFF)
            invalid_count <= invalid_count + 8'd1;

    assign status = {ring_restarted, reference_was_lost, closed, bang_bang, cal_fail, band_fail, lock_lost, lock};

    // Register read data
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n)
            read_data <= '0;
        else
            case (address)
                CONTROL:           read_data <= {3'd0, gain_page, manual, mode, enable};
                BAND:              read_data <= {4'd0, band_setting};
                FINE:              read_data <= fine_setting;
                TARGET:            read_data <= target_setting;
                GAIN_SCALE:        read_data <= scale_setting;
                TDC_PROPORTIONAL:  read_data <= gain_page ? tdc_proportional_lock : tdc_proportional;
                TDC_INTEGRAL:      read_data <= gain_page ? tdc_integral_lock : tdc_integral;
                BANG_PROPORTIONAL: read_data <= gain_page ? bang_proportional_lock : bang_proportional;
                BANG_INTEGRAL:     read_data <= gain_page ? bang_integral_lock : bang_integral;
                START_WAIT:        read_data <= start_wait;
                STATUS:            read_data <= status;
                INVALID_COUNT:     read_data <= invalid_count;
                BAND_READ:         read_data <= {4'd0, band_in_use};
                FINE_READ:         read_data <= fine_in_use;
                GAIN_SCALE_READ:   read_data <= scale_in_use;
                PHASE_READ:        read_data <= phase_word;
            endcase

endmodule
