// Register writes of the loop bench
`timescale 1ns / 1ps

module register_writer (
    input  wire       ref_clock,
    output reg        reset_n,
    output reg  [3:0] address,
    output reg  [7:0] write_data,
    output reg        write,
    input  wire [7:0] read_data
);

    integer band;
    integer fine;
    integer scale;
    integer step;
    integer settle_refs;
    integer log;
    integer edge_count;
    integer phase_word;
    integer target;

    // One write a reference, the strobe dropped after the last
    task write_register(input [3:0] where, input [7:0] value);
        begin
            @(negedge ref_clock);
            address = where;
            write_data = value;
            write = 1'b1;
        end
    endtask

    task end_writes;
        begin
            @(negedge ref_clock);
            write = 1'b0;
        end
    endtask

    task read_register(input [3:0] where, output integer value);
        begin
            @(negedge ref_clock);
            address = where;
            @(negedge ref_clock);
            @(negedge ref_clock);
            value = read_data;
        end
    endtask

    initial begin
        if (!$value$plusargs("band=%d", band)) $fatal(1, "band missing");
        if (!$value$plusargs("fine=%d", fine)) $fatal(1, "fine missing");
        if (!$value$plusargs("scale=%d", scale)) $fatal(1, "scale missing");
        if (!$value$plusargs("step=%d", step)) $fatal(1, "step missing");
        if (!$value$plusargs("settle_refs=%d", settle_refs)) $fatal(1, "settle_refs missing");
        log = $fopen("register_writer.log", "w");
        reset_n = 1'b0;
        address = 4'h0;
        write_data = 8'h00;
        write = 1'b0;

        // Hold reset for two references
        repeat (2) @(negedge ref_clock);
        reset_n = 1'b1;
        repeat (3) @(negedge ref_clock);

        // Preset manual mode with the loop open
        write_register(4'h9, 8'd0);
        write_register(4'h1, band[7:0]);
        write_register(4'h2, fine[7:0]);
        write_register(4'h4, 8'd0);
        write_register(4'h0, 8'b0000_1011);
        end_writes();
        $fwrite(log, "enabled_ns = %0.3f\n", $realtime);

        // Wait for the ring and read where it stands
        repeat (settle_refs) @(negedge ref_clock);
        read_register(4'hF, phase_word);

        // Target the phase 2 boundary the step away from it
        target = phase_word - step;
        target = target - ((target - 2 + 8 + 256) % 16 - 8);
        target = (target + 256) % 256;
        write_register(4'h3, target[7:0]);
        write_register(4'h4, scale[7:0]);
        end_writes();
        $fwrite(log, "phase_word = %0d\ntarget = %0d\nclosed_ns = %0.3f\n", phase_word, target, $realtime);
        $fflush(log);
    end

endmodule
