// PLL control logic
`timescale 1ns / 1ps

module pll_ctrl (
    input  logic        ref_clock,
    input  logic        reset_n,
    input  logic [15:0] code,
    input  logic [5:0]  count_early,
    input  logic [5:0]  count_late,
    input  logic        count3,
    output logic [3:0]  band,
    output logic [7:0]  fine,
    output logic        bias_enable,
    output logic        ring_start,
    output logic        divider_reset_n,
    output logic        lock,
    output logic        fault,
    input  logic [3:0]  reg_address,
    input  logic [7:0]  reg_write_data,
    input  logic        reg_write,
    output logic [7:0]  reg_read_data
);

    logic [1:0]        reset_sync;
    logic              reset_n_sync;

    logic              enable;
    logic [1:0]        mode;
    logic              manual;
    logic [3:0]        band_setting;
    logic [7:0]        fine_setting;
    logic [7:0]        target_setting;
    logic [7:0]        scale_setting;
    logic [7:0]        tdc_proportional;
    logic [7:0]        tdc_integral;
    logic [7:0]        bang_proportional;
    logic [7:0]        bang_integral;
    logic [7:0]        tdc_proportional_lock;
    logic [7:0]        tdc_integral_lock;
    logic [7:0]        bang_proportional_lock;
    logic [7:0]        bang_integral_lock;
    logic [7:0]        start_wait;

    logic              valid;
    logic              phase2;
    logic [7:0]        phase_word;
    logic signed [8:0] phase_error;
    logic signed [9:0] frequency_word;
    logic              frequency_valid;

    logic              closed;
    logic              search_run;
    logic              cal_run;
    logic              active;
    logic              restart;
    logic              ring_restart;
    logic [7:0]        sequence_target;
    logic [3:0]        search_band;
    logic [7:0]        search_code;
    logic              search_done;
    logic              band_fail;
    logic              search_fail;
    logic              ring_dead;
    logic signed [16:0] low_sum;
    logic signed [16:0] middle_sum;
    logic               middle_valid;
    logic signed [16:0] high_sum;
    logic [7:0]        cal_code;
    logic [7:0]        calibrated_scale;
    logic              cal_done;
    logic              cal_fail;
    logic              bang_bang;
    logic              lock_detected;
    logic              lock_gains;
    logic              loss_of_lock;
    logic              reference_missing;
    logic              reference_lost;
    logic              reference_gap;
    logic              too_fast;
    logic signed [9:0] count_word;

    logic [7:0]        target;
    logic [7:0]        gain_scale;
    logic [7:0]        preset;

    // Synchronise reset release
    always_ff @(posedge ref_clock or negedge reset_n)
        if (!reset_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n_sync = reset_sync[1];

    // Pick manual or sequenced settings
    assign band       = manual ? band_setting : search_band;
    assign target     = manual ? target_setting : sequence_target;
    assign gain_scale = manual ? scale_setting : calibrated_scale;
    assign preset     = manual ? fine_setting : cal_run ? cal_code : search_code;
    assign band_fail  = search_fail | ring_dead;
    assign fault      = band_fail | cal_fail;

    // Drop lock at once when the reference stops
    // The reference-clocked logic stands still without its clock, so the watchdog's own flag
    // gates the output until the sequence has restarted.
    assign lock = lock_detected && !reference_missing;

    registers register_block (
        .ref_clock         (ref_clock),
        .reset_n           (reset_n_sync),
        .address           (reg_address),
        .write_data        (reg_write_data),
        .write             (reg_write),
        .read_data         (reg_read_data),
        .enable            (enable),
        .mode              (mode),
        .manual            (manual),
        .band_setting      (band_setting),
        .fine_setting      (fine_setting),
        .target_setting    (target_setting),
        .scale_setting     (scale_setting),
        .tdc_proportional  (tdc_proportional),
        .tdc_integral      (tdc_integral),
        .bang_proportional (bang_proportional),
        .bang_integral     (bang_integral),
        .tdc_proportional_lock  (tdc_proportional_lock),
        .tdc_integral_lock      (tdc_integral_lock),
        .bang_proportional_lock (bang_proportional_lock),
        .bang_integral_lock     (bang_integral_lock),
        .start_wait        (start_wait),
        .lock              (lock),
        .loss_of_lock      (loss_of_lock),
        .band_fail         (band_fail),
        .cal_fail          (cal_fail),
        .bang_bang         (bang_bang),
        .closed            (closed),
        .invalid_code      (closed && !valid),
        .reference_lost    (reference_lost),
        .ring_restart      (ring_restart),
        .band_in_use       (band),
        .fine_in_use       (fine),
        .scale_in_use      (gain_scale),
        .phase_word        (phase_word)
    );

    tdc_decode decode (
        .ref_clock       (ref_clock),
        .reset_n         (reset_n_sync),
        .code            (code),
        .count_early     (count_early),
        .count_late      (count_late),
        .target          (target),
        .valid           (valid),
        .phase2          (phase2),
        .phase_word      (phase_word),
        .phase_error     (phase_error),
        .frequency_word  (frequency_word),
        .frequency_valid (frequency_valid),
        .count_word      (count_word)
    );

    loop_filter filter (
        .ref_clock              (ref_clock),
        .reset_n                (reset_n_sync),
        .closed                 (closed),
        .bang_bang              (bang_bang),
        .lock_gains             (lock_gains),
        .preset                 (preset),
        .phase_error            (phase_error),
        .valid                  (valid),
        .phase2                 (phase2),
        .gain_scale             (gain_scale),
        .tdc_proportional       (tdc_proportional),
        .tdc_integral           (tdc_integral),
        .bang_proportional      (bang_proportional),
        .bang_integral          (bang_integral),
        .tdc_proportional_lock  (tdc_proportional_lock),
        .tdc_integral_lock      (tdc_integral_lock),
        .bang_proportional_lock (bang_proportional_lock),
        .bang_integral_lock     (bang_integral_lock),
        .fine                   (fine)
    );

    sequencer start_sequencer (
        .ref_clock       (ref_clock),
        .reset_n         (reset_n_sync),
        .enable          (enable),
        .manual          (manual),
        .start_wait      (start_wait),
        .search_done     (search_done),
        .band_fail       (search_fail),
        .cal_done        (cal_done),
        .loss_of_lock    (loss_of_lock),
        .reference_gap   (reference_gap),
        .count_word      (count_word),
        .phase_word      (phase_word),
        .bias_enable     (bias_enable),
        .ring_start      (ring_start),
        .divider_reset_n (divider_reset_n),
        .search_run      (search_run),
        .cal_run         (cal_run),
        .closed          (closed),
        .active          (active),
        .restart         (restart),
        .ring_restart    (ring_restart),
        .ring_dead       (ring_dead),
        .target          (sequence_target)
    );

    band_search search (
        .ref_clock       (ref_clock),
        .reset_n         (reset_n_sync),
        .run             (search_run),
        .bang_bang       (bang_bang),
        .too_fast        (too_fast),
        .reference_gap   (reference_gap),
        .frequency_word  (frequency_word),
        .frequency_valid (frequency_valid),
        .count_word      (count_word),
        .band            (search_band),
        .code            (search_code),
        .done            (search_done),
        .band_fail       (search_fail),
        .low_sum         (low_sum),
        .middle_sum      (middle_sum),
        .middle_valid    (middle_valid),
        .high_sum        (high_sum)
    );

    gain_cal calibration (
        .ref_clock       (ref_clock),
        .reset_n         (reset_n_sync),
        .run             (cal_run),
        .bang_bang       (bang_bang),
        .low_sum         (low_sum),
        .middle_sum      (middle_sum),
        .middle_valid    (middle_valid),
        .high_sum        (high_sum),
        .frequency_word  (frequency_word),
        .frequency_valid (frequency_valid),
        .count_word      (count_word),
        .code            (cal_code),
        .gain_scale      (calibrated_scale),
        .done            (cal_done),
        .cal_fail        (cal_fail)
    );

    mode_ctrl mode_control (
        .ref_clock (ref_clock),
        .reset_n   (reset_n_sync),
        .mode      (mode),
        .active    (active),
        .restart   (restart),
        .valid     (valid),
        .bang_bang (bang_bang)
    );

    lock_detect lock_detector (
        .ref_clock    (ref_clock),
        .reset_n      (reset_n_sync),
        .closed       (closed),
        .bang_bang    (bang_bang),
        .phase_error  (phase_error),
        .valid        (valid),
        .phase_word   (phase_word),
        .target       (target),
        .phase2       (phase2),
        .lock         (lock_detected),
        .lock_gains   (lock_gains),
        .loss_of_lock (loss_of_lock)
    );

    ref_watchdog watchdog (
        .count3            (count3),
        .reset_n           (reset_n),
        .ref_clock         (ref_clock),
        .reference_missing (reference_missing),
        .reference_lost    (reference_lost),
        .reference_gap     (reference_gap),
        .too_fast          (too_fast)
    );

endmodule
