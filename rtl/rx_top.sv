`timescale 1ns / 1ps

// Logic of the receive lane: gearbox, trim, equaliser, phase loop and interpolator encoder,
// PRBS checker, sequencer and registers. Everything runs on clk_word except the capture of the
// demux frames on clk_half.
module rx_top (
    input  logic          clk_half,
    input  logic          clk_word,
    input  logic          rst_n,
    input  logic [55:0]   adc_bits,

    output logic [167:0]  trim_code,
    output logic [31:0]   pi_weight,
    output logic          pi_sign_i,
    output logic          pi_sign_q,
    output logic          ctle_trim,
    output logic          th_short,
    output logic          term_precharge,
    output logic          ctle_en,
    output logic          adc_en,

    output logic [15:0]   rx_word,
    output logic          rx_valid,
    output logic          link_up,
    output logic          fault,

    input  logic          psel,
    input  logic          penable,
    input  logic          pwrite,
    input  logic [7:0]    paddr,
    input  logic [15:0]   pwdata,
    output logic [15:0]   prdata,
    output logic          pready,

    output logic [95:0]   dbg_sample,
    output logic [223:0]  dbg_sample_fine,
    output logic [6:0]    dbg_code,
    output logic [31:0]   dbg_taps,
    output logic [2:0]    dbg_state,
    output logic [3:0]    dbg_fault_code
);

    // gearbox
    logic [47:0]  codes;
    logic [27:0]  comparators;

    // the thermometer word is only read by the gearbox's own testbench
    /* verilator lint_off PINCONNECTEMPTY */
    rx_gearbox u_gearbox (
        .clk_half, .clk_word, .rst_n, .adc_bits, .thermometer(), .codes, .comparators
    );
    /* verilator lint_on PINCONNECTEMPTY */

    // registers
    logic restart, error_clear, trim_bypass, check_bypass, choice_bypass, cdr_freeze, taps_freeze;
    logic taps_hold_manual, code_manual, cdr_invert, long_pattern, generate_enable;
    logic word_from_generator, seed_load;
    logic [3:0] adapt_enable, gain_proportional, gain_integral, mu_ffe, mu_dfe, mu_level;
    logic [30:0] seed;
    logic signed [7:0] lock_offset, init_pre, init_post, init_dfe;
    logic [7:0] init_level;
    logic [6:0] manual_code;
    logic [15:0] wait_common_mode, wait_enable, timeout_trim, timeout_acquire, lock_words;
    logic [15:0] wait_adapt, timeout_check;
    logic [15:0] check_words, activity_window, choice_words;
    logic [167:0] manual_trim;

    // status
    logic [2:0] state;
    logic [3:0] fault_code;
    logic trim_start, trim_active, trim_busy, trim_done, trim_failed, taps_hold, cdr_enable;
    logic data_valid;
    logic [27:0] trim_failed_comparator;
    logic [167:0] trim_searched;
    logic [15:0] decisions, generated, error_count;
    logic [63:0] raw;
    logic signed [7:0] tap_pre, tap_post, tap_dfe;
    logic [7:0] level;
    logic [6:0] code;
    logic cdr_locked;
    logic signed [9:0] detector;
    logic seed_rejected, prbs_locked, word_ok, alignment_lost;
    logic [1:0] candidate;
    logic choosing, taps_fixed, eye_clear;
    logic [44:0] candidate_eyes;
    logic signed [14:0] eye;

    rx_regs u_regs (
        .clk(clk_word), .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
        .restart, .error_clear, .trim_bypass, .check_bypass, .choice_bypass, .cdr_freeze, .taps_freeze,
        .taps_hold(taps_hold_manual), .code_manual, .cdr_invert, .adapt_enable, .long_pattern,
        .generate_enable, .word_from_generator, .seed, .seed_load, .gain_proportional,
        .gain_integral, .lock_offset, .manual_code, .mu_ffe, .mu_dfe, .mu_level, .init_pre,
        .init_post, .init_dfe, .init_level, .wait_common_mode, .wait_enable, .timeout_trim,
        .timeout_acquire, .lock_words, .wait_adapt, .timeout_check, .check_words, .activity_window,
        .choice_words, .manual_trim,
        .state, .fault_code, .fault, .link_up, .trim_busy, .trim_failed, .trim_failed_comparator,
        .trim_code, .prbs_locked, .seed_rejected, .alignment_lost, .error_count, .code,
        .detector, .tap_pre, .tap_post, .tap_dfe, .level, .candidate, .choosing, .taps_fixed,
        .candidate_eyes, .eye
    );

    // sequencer; with the taps held or frozen by hand there is nothing to choose from
    rx_sequencer u_sequencer (
        .clk(clk_word), .rst_n, .restart, .trim_bypass, .check_bypass,
        .choice_bypass(choice_bypass || taps_hold_manual || taps_freeze), .wait_common_mode,
        .wait_enable, .timeout_trim, .timeout_acquire, .wait_adapt, .timeout_check, .check_words,
        .activity_window, .choice_words, .trim_done, .trim_failed, .cdr_locked, .decisions,
        .prbs_ok(word_ok), .prbs_lost(alignment_lost), .eye, .state, .fault_code, .fault,
        .link_up, .trim_start, .trim_active, .term_precharge, .ctle_en, .adc_en, .ctle_trim,
        .th_short, .taps_hold, .cdr_enable, .data_valid, .candidate, .choosing, .taps_fixed,
        .eye_clear, .candidate_eyes
    );

    // trim
    rx_trim #(.COMPARATORS(28), .DECISIONS(64), .SETTLE_WORDS(16)) u_trim (
        .clk(clk_word), .rst_n, .start(trim_start), .decision(comparators),
        .decision_valid(trim_active), .code(trim_searched), .busy(trim_busy), .done(trim_done),
        .failed(trim_failed), .failed_comparator(trim_failed_comparator)
    );

    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n)
            trim_code <= '0;
        else
            trim_code <= trim_bypass ? manual_trim : trim_searched;
    end

    // equaliser
    rx_dsp u_dsp (
        .clk(clk_word), .rst_n, .codes, .hold(taps_hold || taps_hold_manual),
        .freeze(taps_freeze), .taps_fixed, .candidate, .eye_clear(eye_clear || error_clear),
        .adapt_enable, .mu_ffe, .mu_dfe, .mu_level, .init_pre, .init_post,
        .init_dfe, .init_level, .decisions, .raw, .sample(dbg_sample),
        .sample_fine(dbg_sample_fine), .tap_pre, .tap_post, .tap_dfe, .level, .eye
    );

    // phase loop and interpolator code
    rx_cdr u_cdr (
        .clk(clk_word), .rst_n, .raw, .decisions, .enable(cdr_enable), .freeze(cdr_freeze),
        .invert(cdr_invert), .manual(code_manual), .manual_code, .gain_proportional,
        .gain_integral, .lock_offset, .lock_words, .code, .locked(cdr_locked), .detector
    );

    pi_encoder u_encoder (
        .clk(clk_word), .rst_n, .code, .weight(pi_weight), .sign_i(pi_sign_i),
        .sign_q(pi_sign_q)
    );

    // PRBS
    prbs u_prbs (
        .clk(clk_word), .rst_n, .long_pattern, .seed, .seed_load, .generate_enable, .generated,
        .seed_rejected, .received(decisions), .received_valid(1'b1), .error_clear,
        .locked(prbs_locked), .word_ok, .alignment_lost, .error_count
    );

    // received word
    always_ff @(posedge clk_word or negedge rst_n) begin
        if (!rst_n) begin
            rx_word  <= '0;
            rx_valid <= 1'b0;
        end else begin
            rx_word  <= word_from_generator ? generated : decisions;
            rx_valid <= data_valid;
        end
    end

    assign dbg_code       = code;
    assign dbg_taps       = {level, tap_dfe, tap_post, tap_pre};
    assign dbg_state      = state;
    assign dbg_fault_code = fault_code;

endmodule
