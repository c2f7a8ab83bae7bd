// Register preset of the transistor run
`timescale 1fs/1fs

module core_preset (
    input  wire ref_clock,
    output reg  reset_n
);

    integer band;
    integer fine;
    integer scale;
    integer offset;
    integer log;
    integer word;
    integer target;

    initial begin
        if (!$value$plusargs("band=%d", band)) $fatal(1, "band missing");
        if (!$value$plusargs("fine=%d", fine)) $fatal(1, "fine missing");
        if (!$value$plusargs("scale=%d", scale)) $fatal(1, "scale missing");
        if (!$value$plusargs("offset=%d", offset)) $fatal(1, "offset missing");
        log = $fopen("preset.log", "w");

        // Pulse the asynchronous reset well ahead of the first reference
        // The pulse starts after time zero, because a fall at time zero can come before the
        // flops wait for it.
        reset_n = 1'b1;
        #100;
        reset_n = 1'b0;
        #1000;
        reset_n = 1'b1;
        if (ref_clock === 1'b1) $fatal(1, "ref_clock rose before the preset");

        // Release the synchroniser, which would otherwise wait two references
        core_top.control.reset_sync = 2'b11;

        // Preset manual mode, band, fine code and gain scale
        core_top.control.register_block.enable = 1'b1;
        core_top.control.register_block.mode = 2'd0;
        core_top.control.register_block.manual = 1'b1;
        core_top.control.register_block.band_setting = band[3:0];
        core_top.control.register_block.fine_setting = fine[7:0];
        core_top.control.register_block.scale_setting = scale[7:0];
        core_top.control.filter.integrator = {fine[7:0], 19'd0};
        core_top.control.filter.level = {fine[7:0], 19'd0};
        core_top.control.filter.fine = fine[7:0];

        // Let the sequencer close the loop itself, at the third reference
        // The first reference only times the second, so the filter must not act on it. From the
        // divider state the sequencer closes after its two-reference wait, and the filter then
        // first acts on the second reference.
        core_top.control.start_sequencer.state = core_top.control.start_sequencer.DIVIDER;
        core_top.control.start_sequencer.wait_count = 8'd0;
        core_top.control.start_sequencer.bias_enable = 1'b1;
        core_top.control.start_sequencer.ring_start = 1'b1;
        core_top.control.start_sequencer.divider_reset_n = 1'b1;
        $fwrite(log, "band = %0d\nfine = %0d\nscale = %0d\n", band, fine, scale);
        $fflush(log);

        // Set the target from the second captured word
        // The divider's count is not known before the run, so the target is the phase 2 boundary
        // nearest to offset LSB behind the word.
        @(negedge ref_clock);
        #1000;
        $fwrite(log, "probe_word = %0d\n", core_top.control.decode.word[7:0]);
        @(negedge ref_clock);
        #1000;
        if (core_top.control.decode.code_valid !== 1'b1) begin
            $display("core_preset: invalid code %04h at the second reference", core_top.control.decode.code_held);
            $fwrite(log, "code_invalid = 1\n");
        end else begin
            word = core_top.control.decode.word[7:0];
            target = word - offset;
            target = target - ((target - 2 + 8 + 256) % 16 - 8);
            target = (target + 256) % 256;
            core_top.control.register_block.target_setting = target[7:0];
            $fwrite(log, "phase_word = %0d\ntarget = %0d\n", word, target);
        end
        $fflush(log);

        // Record the closure
        @(posedge ref_clock);
        #1000;
        if (core_top.control.closed !== 1'b1) $display("core_preset: the loop did not close at the third reference");
        else $fwrite(log, "closed_ns = %0.3f\n", $realtime / 1.0e6);
        $fflush(log);
    end

endmodule
