// ==============================================================================
// ormatch_logic.sv          receiver recovery logic top
// ==============================================================================

`default_nettype none

module ormatch_logic #(
    parameter int GAIN_NUMERATOR = 3,
    parameter int GAIN_SHIFT     = 5,
    parameter int FORWARD_WORDS  = 2
) (
    input  wire logic        clk_rt,
    input  wire logic        clk_word,
    input  wire logic        rst_n,

    input  wire logic [15:0] word,
    input  wire logic        dll_lock,

    output logic             dll_rst,
    output logic      [2:0]  ctle_code,
    output logic      [5:0]  phase_code,

    output logic      [7:0]  rx_data,
    output logic             rx_valid,

    input  wire logic        pclk,
    input  wire logic        presetn,
    input  wire logic        psel,
    input  wire logic        penable,
    input  wire logic        pwrite,
    input  wire logic [5:0]  paddr,
    input  wire logic [31:0] pwdata,
    output logic      [31:0] prdata,
    output logic             pready
);

    // ------------------------------------------------------------------------
    // Resets and synchronisers
    // ------------------------------------------------------------------------

    // Every register but the APB side is clocked by clk_rt. clk_word is
    // sampled like a data input, and the word registers load only under
    // word_enable, one clk_rt cycle in two, so that paths between them have
    // two periods.
    logic rst_rt_n;
    logic rst_word_n;
    logic word_enable;
    logic word_enable_next;
    logic dll_lock_sync;

    ormatch_reset_sync rt_reset (.clk(clk_rt), .rst_n(rst_n), .rst_sync_n(rst_rt_n));
    ormatch_word_enable rt_enable (.clk_rt, .rst_n, .clk_word, .word_enable, .word_enable_next);

    // The word registers leave reset at an enable edge, the third clk_word
    // edge after rst_n as with a synchroniser on clk_word, so that training
    // keeps its word phase against the line. The release changes only at an
    // enable edge, like every word register, so its wide net has the word
    // period.
    always_ff @(posedge clk_rt or negedge rst_rt_n) begin
        if (!rst_rt_n)        rst_word_n <= 1'b0;
        else if (word_enable) rst_word_n <= 1'b1;
    end
    ormatch_sync lock_synchroniser (
        .clk(clk_rt), .rst_n(rst_word_n), .enable(word_enable), .d(dll_lock), .q(dll_lock_sync));

    // ------------------------------------------------------------------------
    // Data path
    // ------------------------------------------------------------------------

    logic [37:0]        filtered;
    logic [36:0]        changes;
    logic [1:0]         boundary;
    logic               skip_first;
    logic               extra_first;
    logic [8:0]         bits;
    logic [3:0]         bit_count;
    logic [3:0]         transitions;
    logic signed [6:0]  error_sum;
    logic [3:0]         loop_transitions;
    logic signed [6:0]  loop_error_sum;
    logic signed [6:0]  loop_error_negated;
    logic               toward_negated;
    logic               second_negated;
    logic               boundary_still;
    logic [3:0]         gain_first;
    logic [3:0]         gain_second;
    logic               gain_second_on;
    logic [19:0]        offset_counts;
    logic [19:0]        rise_counts;

    ormatch_widen widen (
        .clk_rt, .rst_rt_n, .rst_n(rst_word_n), .word_enable, .word, .filtered, .changes);

    logic               falling_only;
    logic               direction_up;

    ormatch_finder #(.GAIN_NUMERATOR(GAIN_NUMERATOR), .GAIN_SHIFT(GAIN_SHIFT)) finder (
        .clk(clk_rt), .rst_n(rst_word_n), .word_enable, .filtered, .changes, .boundary, .skip_first,
        .extra_first, .boundary_still, .falling_only, .direction_up, .bits,
        .bit_count, .transitions, .error_sum, .loop_transitions, .loop_error_sum, .loop_error_negated,
        .toward_negated, .second_negated, .gain_first, .gain_second, .gain_second_on,
        .offset_counts, .rise_counts);

    // ------------------------------------------------------------------------
    // Phase loop and calibration table
    // ------------------------------------------------------------------------

    logic               use_table;
    logic [5:0]         code_target;
    logic               loop_run;
    logic               correct_enable;
    logic               slip_enable;
    logic [1:0]         quarter;
    logic               phase_load;
    logic [13:0]        phase_load_value;
    logic               ramp_request;
    logic signed [15:0] ramp_amount;
    logic               boundary_step;
    logic               boundary_up;
    logic [13:0]        phase_min;
    logic [13:0]        phase_max;
    logic [3:0]         table_next_step;
    logic signed [17:0] table_loop_phase;
    logic [39:0]        table_sums;
    logic [11:0]        table_end_codes;
    logic [2:0]         table_select;
    logic [13:0]        phase;
    logic               ramp_busy;
    logic               settled;
    logic               slip;
    logic               table_clear;
    logic               table_record;
    logic [3:0]         record_step;
    logic [5:0]         record_code;
    logic [3:0]         steps;
    logic               ends_ready;
    logic               phase_hold;

    ormatch_phase_loop #(
        .GAIN_NUMERATOR(GAIN_NUMERATOR), .GAIN_SHIFT(GAIN_SHIFT), .FORWARD_WORDS(FORWARD_WORDS)
    ) loop (
        .clk(clk_rt), .rst_n(rst_word_n), .word_enable, .transitions(loop_transitions),
        .error_sum(loop_error_sum), .error_negated(loop_error_negated), .toward_negated,
        .second_negated,
        .gain_first, .gain_second, .gain_second_on, .direction_up, .use_table,
        .code_target, .loop_run, .correct_enable, .slip_enable, .hold(phase_hold),
        .phase_load, .phase_load_value, .ramp_request, .ramp_amount, .boundary_step,
        .boundary_up, .phase_min, .phase_max, .table_loop_phase, .table_next_step,
        .table_sums, .table_end_codes, .table_select, .phase_code, .boundary, .skip_first, .extra_first, .boundary_still, .phase, .ramp_busy,
        .settled, .slip);

    ormatch_dac_table dac_table (
        .clk(clk_rt), .rst_n(rst_word_n), .word_enable, .clear(table_clear), .record(table_record),
        .record_step, .record_code, .top_step(steps), .loop_phase(table_loop_phase),
        .next_step(table_next_step), .near_sums(table_sums), .end_codes(table_end_codes),
        .code_select(table_select),
        .phase_low(phase_min), .phase_high(phase_max), .ends_ready);

    // ------------------------------------------------------------------------
    // CTLE search histogram
    // ------------------------------------------------------------------------

    logic        histogram_clear;
    logic        histogram_count;
    logic        histogram_start;
    logic        histogram_done;
    logic [12:0] histogram_total;
    logic [4:0]  histogram_extent;
    logic [11:0] histogram_variance;

    // Rising and falling transitions are histogrammed apart. The sampler's
    // falling data edges lag its rising ones by a NAND delay, and one merged
    // histogram of the two narrow peaks read as wide as a broad code's, which
    // the search then trained on its variance.
    logic [19:0] fall_counts;
    logic        rise_done;
    logic        fall_done;
    logic [12:0] rise_total;
    logic [12:0] fall_total;
    logic [4:0]  rise_extent;
    logic [4:0]  fall_extent;
    logic [11:0] rise_variance;
    logic [11:0] fall_variance;
    logic [8:0]  rise_mean;
    logic [8:0]  fall_mean;
    logic [12:0] variance_sum;
    logic signed [9:0] histogram_gap;   // falling mean less rising, bins at Q4

    for (genvar d = 0; d < 5; d++) begin : polarity
        assign fall_counts[4*d +: 4] = offset_counts[4*d +: 4] - rise_counts[4*d +: 4];
    end

    ormatch_histogram rise_histogram (
        .clk(clk_rt), .rst_n(rst_word_n), .rst_rt_n, .word_enable, .word_enable_next,
        .clear(histogram_clear), .count(histogram_count), .quarter, .direction_up,
        .offset_counts(rise_counts), .start(histogram_start),
        .done(rise_done), .total(rise_total), .extent(rise_extent), .variance(rise_variance),
        .mean(rise_mean));

    ormatch_histogram fall_histogram (
        .clk(clk_rt), .rst_n(rst_word_n), .rst_rt_n, .word_enable, .word_enable_next,
        .clear(histogram_clear), .count(histogram_count), .quarter, .direction_up,
        .offset_counts(fall_counts), .start(histogram_start),
        .done(fall_done), .total(fall_total), .extent(fall_extent), .variance(fall_variance),
        .mean(fall_mean));

    // widest polarity, summed variances
    assign variance_sum       = {1'b0, rise_variance} + {1'b0, fall_variance};
    assign histogram_done     = rise_done & fall_done;
    assign histogram_total    = rise_total + fall_total;
    assign histogram_extent   = (rise_extent > fall_extent) ? rise_extent : fall_extent;
    assign histogram_variance = variance_sum[12] ? 12'hfff : variance_sum[11:0];
    assign histogram_gap      = $signed({1'b0, fall_mean}) - $signed({1'b0, rise_mean});

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic        enable;
    logic        restart;
    logic        ctle_override;
    logic [2:0]  ctle_override_code;
    logic        override_falling;
    logic [31:0] timeouts;
    logic [7:0]  common_mode_wait;
    logic [3:0]  state;
    logic        dll_rst_request;
    logic        locked;
    logic        loss_of_signal;
    logic [2:0]  trained_code;
    logic [23:0] spreads;
    logic [15:0] slip_count;

    ormatch_sequencer sequencer (
        .clk(clk_rt), .rst_n(rst_word_n), .word_enable, .enable, .restart, .ctle_override,
        .ctle_override_code, .override_falling, .timeouts, .common_mode_wait,
        .dll_lock(dll_lock_sync),
        .transitions, .error_sum, .loop_transitions, .loop_error_sum, .offset_counts,
        .phase_code, .settled, .phase, .phase_min, .phase_max, .ends_ready, .ramp_busy, .slip,
        .histogram_done, .histogram_total, .histogram_extent, .histogram_variance,
        .histogram_gap, .state,
        .dll_rst(dll_rst_request), .ctle_code,
        .direction_up, .use_table, .code_target, .loop_run, .correct_enable, .slip_enable,
        .quarter, .phase_load, .phase_load_value, .ramp_request, .ramp_amount, .boundary_step,
        .boundary_up, .table_clear, .table_record, .record_step, .record_code,
        .histogram_clear, .histogram_count, .histogram_start, .locked,
        .loss_of_signal, .steps, .trained_code, .spreads, .slip_count, .falling_only);

    // rst_n sets dll_rst without a clock
    always_ff @(posedge clk_rt or negedge rst_n) begin
        if (!rst_n)           dll_rst <= 1'b1;
        else if (word_enable) dll_rst <= dll_rst_request;
    end

    // ------------------------------------------------------------------------
    // Elastic buffer and PRBS7 checker
    // ------------------------------------------------------------------------

    logic        overflow;
    logic        prbs_clear;
    logic        prbs_sync;
    logic [31:0] prbs_errors;
    logic [31:0] prbs_bits;

    ormatch_elastic elastic (
        .clk(clk_rt), .rst_n(rst_word_n), .word_enable, .enable(locked), .bits, .bit_count, .rx_data,
        .rx_valid, .overflow);

    ormatch_prbs7 prbs7 (
        .clk(clk_rt), .rst_n(rst_word_n), .word_enable, .clear(prbs_clear), .data(rx_data),
        .valid(rx_valid), .in_sync(prbs_sync), .errors(prbs_errors), .checked(prbs_bits));

    // ------------------------------------------------------------------------
    // Register block
    // ------------------------------------------------------------------------

    logic [31:0] status_value;
    logic [31:0] ctle_value;
    logic [31:0] phase_value;

    assign status_value = {19'd0, overflow, prbs_sync, loss_of_signal,
                           state == 4'd11, state == 4'd9, state == 4'd10, state == 4'd8,
                           locked, dll_lock_sync, state};
    assign ctle_value   = {spreads, 5'd0, trained_code};
    assign phase_value  = {slip_count, steps, falling_only, direction_up, boundary, 2'b0, phase_code};

    ormatch_registers registers (
        .pclk, .presetn, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .clk_rt, .rst_word_n, .word_enable, .status(status_value), .ctle(ctle_value),
        .phase(phase_value), .prbs_errors, .prbs_bits, .enable, .restart, .ctle_override, .ctle_override_code,
        .override_falling, .phase_hold, .prbs_clear, .timeouts, .common_mode_wait);

endmodule

`default_nettype wire
