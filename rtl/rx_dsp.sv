`timescale 1ns / 1ps

// Equaliser of a word: an FFE with the main tap at 1 and adapted pre- and post-cursor taps,
// then a 1-tap DFE unrolled into two slicers a symbol and a 16-long select chain, which is the
// only path that must close in one cycle. Sign-sign LMS adapts the taps and the data level on
// the error against the level times the decision, with one vote a word per coefficient. An eye
// monitor keeps the lowest sample decided 1 and the highest decided 0 since its last clear, so
// the sequencer can judge candidate taps, which are the LMS taps scaled toward zero.
module rx_dsp #(
    parameter int FRAC = 10
) (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [47:0]        codes,
    input  logic               hold,
    input  logic               freeze,
    input  logic               taps_fixed,
    input  logic [1:0]         candidate,
    input  logic               eye_clear,
    input  logic [3:0]         adapt_enable,
    input  logic [3:0]         mu_ffe,
    input  logic [3:0]         mu_dfe,
    input  logic [3:0]         mu_level,
    input  logic signed [7:0]  init_pre,
    input  logic signed [7:0]  init_post,
    input  logic signed [7:0]  init_dfe,
    input  logic        [7:0]  init_level,
    output logic [15:0]        decisions,
    output logic [63:0]        raw,
    output logic [95:0]        sample,
    output logic [223:0]       sample_fine,
    output logic signed [7:0]  tap_pre,
    output logic signed [7:0]  tap_post,
    output logic signed [7:0]  tap_dfe,
    output logic        [7:0]  level,
    output logic signed [14:0] eye
);

    // FFE taps are in 1/64, the DFE tap and the level in 1/8 of a half-LSB, and samples in
    // 1/64 of a half-LSB (14 bits); a value x = 2c - 7 is in half-LSB (4 bits)
    localparam logic [63:0] LOWEST = {16{4'b1001}};

    // codes to values
    logic [15:0][3:0] x_newest, x_word;
    logic [3:0] x_previous;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x_newest   <= LOWEST;
            x_word     <= LOWEST;
            x_previous <= 4'b1001;
        end else begin
            for (int s = 0; s < 16; s++)
                x_newest[s] <= {codes[3*s +: 3], 1'b0} - 4'd7;
            x_word     <= x_newest;
            x_previous <= x_word[15];
        end
    end

    // FFE on the word before the newest, so every symbol has both neighbours
    wire [15:0][3:0] next_of     = {x_newest[0], x_word[15:1]};
    wire [15:0][3:0] previous_of = {x_word[14:0], x_previous};
    wire [15:0] next_positive, previous_positive;
    for (genvar s = 0; s < 16; s++) begin : g_neighbour
        assign next_positive[s]     = !next_of[s][3];
        assign previous_positive[s] = !previous_of[s][3];
    end

    logic [15:0][13:0] ffe;
    logic [15:0][3:0] raw_1;
    logic [15:0] next_positive_1, previous_positive_1;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ffe                 <= '0;
            raw_1               <= LOWEST;
            next_positive_1     <= '0;
            previous_positive_1 <= '0;
        end else begin
            for (int s = 0; s < 16; s++) begin
                ffe[s] <= (14'($signed(x_word[s])) <<< 6)
                          + 14'(tap_pre) * 14'($signed(next_of[s]))
                          + 14'(tap_post) * 14'($signed(previous_of[s]));
            end
            raw_1               <= x_word;
            next_positive_1     <= next_positive;
            previous_positive_1 <= previous_positive;
        end
    end

    // speculative slicers
    wire signed [13:0] dfe_fine = 14'(tap_dfe) <<< 3;
    logic [15:0] if_one, if_zero;
    logic [15:0][13:0] ffe_2;
    logic [15:0][3:0] raw_2;
    logic [15:0] next_positive_2, previous_positive_2;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if_one              <= '0;
            if_zero             <= '0;
            ffe_2               <= '0;
            raw_2               <= LOWEST;
            next_positive_2     <= '0;
            previous_positive_2 <= '0;
        end else begin
            for (int s = 0; s < 16; s++) begin
                if_one[s]  <= $signed(ffe[s]) - dfe_fine >= 0;
                if_zero[s] <= $signed(ffe[s]) + dfe_fine >= 0;
            end
            ffe_2               <= ffe;
            raw_2               <= raw_1;
            next_positive_2     <= next_positive_1;
            previous_positive_2 <= previous_positive_1;
        end
    end

    // select chain, closed in one cycle
    wire [16:0] chain;
    assign chain[0] = decisions[15];
    for (genvar s = 0; s < 16; s++) begin : g_select
        assign chain[s + 1] = chain[s] ? if_one[s] : if_zero[s];
    end

    logic [15:0][13:0] ffe_3;
    logic decision_before;
    logic [15:0] next_positive_3, previous_positive_3;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions           <= '0;
            decision_before     <= 1'b0;
            ffe_3               <= '0;
            raw                 <= LOWEST;
            next_positive_3     <= '0;
            previous_positive_3 <= '0;
        end else begin
            decisions           <= chain[16:1];
            decision_before     <= decisions[15];
            ffe_3               <= ffe_2;
            raw                 <= raw_2;
            next_positive_3     <= next_positive_2;
            previous_positive_3 <= previous_positive_2;
        end
    end

    // DFE output and error signs
    wire signed [13:0] level_fine = 14'({1'b0, level}) <<< 3;
    wire [15:0] last_of = {decisions[14:0], decision_before};
    wire [15:0][13:0] value_of, error_of;
    wire [15:0] error_sign;
    for (genvar s = 0; s < 16; s++) begin : g_error
        assign error_sign[s] = error_of[s][13];
        assign value_of[s] = last_of[s] ? $signed(ffe_3[s]) - dfe_fine
                                        : $signed(ffe_3[s]) + dfe_fine;
        assign error_of[s] = decisions[s] ? $signed(value_of[s]) - level_fine
                                          : $signed(value_of[s]) + level_fine;
    end

    logic [15:0] error_positive, decisions_4, last_4;
    logic [15:0] next_positive_4, previous_positive_4;
    logic [15:0][13:0] equalised;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            error_positive      <= '0;
            decisions_4         <= '0;
            last_4              <= '0;
            next_positive_4     <= '0;
            previous_positive_4 <= '0;
            equalised           <= '0;
        end else begin
            error_positive      <= ~error_sign;
            equalised           <= value_of;
            last_4              <= last_of;
            decisions_4         <= decisions;
            next_positive_4     <= next_positive_3;
            previous_positive_4 <= previous_positive_3;
        end
    end

    // debug samples, rounded to half-LSB and saturated to 6 bits
    assign sample_fine = equalised;
    for (genvar s = 0; s < 16; s++) begin : g_sample
        wire signed [13:0] rounded = ($signed(equalised[s]) + 14'sd32) >>> 6;
        assign sample[6*s +: 6] = rounded > 14'sd31 ? 6'sd31
                                : rounded < -14'sd32 ? -6'sd32 : 6'(rounded);
    end

    // one vote a word per coefficient, each the sum of 16 sign products
    function automatic logic signed [5:0] vote(input logic [15:0] a, input logic [15:0] b);
        logic signed [5:0] sum;
        sum = '0;
        for (int s = 0; s < 16; s++)
            sum = a[s] == b[s] ? sum + 6'sd1 : sum - 6'sd1;
        return sum;
    endfunction

    logic signed [5:0] vote_pre, vote_post, vote_dfe, vote_level;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            vote_pre   <= '0;
            vote_post  <= '0;
            vote_dfe   <= '0;
            vote_level <= '0;
        end else begin
            vote_pre   <= -vote(error_positive, next_positive_4);
            vote_post  <= -vote(error_positive, previous_positive_4);
            vote_dfe   <= vote(error_positive, last_4);
            vote_level <= vote(error_positive, decisions_4);
        end
    end

    // coefficients; the FFE and DFE taps stop once the sequencer has fixed a candidate
    wire adapt = !hold && !freeze;
    wire adapt_taps = adapt && !taps_fixed;
    logic signed [7:0] lms_pre, lms_post, lms_dfe;

    rx_lms_tap #(.WIDTH(8), .FRAC(FRAC), .MIN(-128), .MAX(127)) u_pre (
        .clk, .rst_n, .hold, .init(init_pre), .adapt(adapt_taps && adapt_enable[0]),
        .vote(vote_pre), .shift(mu_ffe), .tap(lms_pre)
    );

    rx_lms_tap #(.WIDTH(8), .FRAC(FRAC), .MIN(-128), .MAX(127)) u_post (
        .clk, .rst_n, .hold, .init(init_post), .adapt(adapt_taps && adapt_enable[1]),
        .vote(vote_post), .shift(mu_ffe), .tap(lms_post)
    );

    rx_lms_tap #(.WIDTH(8), .FRAC(FRAC), .MIN(-128), .MAX(127)) u_dfe (
        .clk, .rst_n, .hold, .init(init_dfe), .adapt(adapt_taps && adapt_enable[2]),
        .vote(vote_dfe), .shift(mu_dfe), .tap(lms_dfe)
    );

    // the clamp keeps the level's sign bit at zero
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [8:0] level_tap;
    /* verilator lint_on UNUSEDSIGNAL */
    rx_lms_tap #(.WIDTH(9), .FRAC(FRAC), .MIN(0), .MAX(255)) u_level (
        .clk, .rst_n, .hold, .init({1'b0, init_level}), .adapt(adapt && adapt_enable[3]),
        .vote(vote_level), .shift(mu_level), .tap(level_tap)
    );
    assign level = level_tap[7:0];

    // candidate taps: 0 the LMS taps, 1 half of them rounded toward zero, 2 and 3 no taps
    function automatic logic signed [7:0] scaled(input logic signed [7:0] tap,
                                                 input logic [1:0] which);
        case (which)
            2'd0:    return tap;
            2'd1:    return $signed(tap + 8'(tap < 0)) >>> 1;
            default: return '0;
        endcase
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap_pre  <= '0;
            tap_post <= '0;
            tap_dfe  <= '0;
        end else begin
            tap_pre  <= scaled(lms_pre, candidate);
            tap_post <= scaled(lms_post, candidate);
            tap_dfe  <= scaled(lms_dfe, candidate);
        end
    end

    // eye monitor, first over groups of four symbols, then the word, then the window
    localparam logic signed [13:0] TOP    = 14'sd8191;
    localparam logic signed [13:0] BOTTOM = -14'sd8192;

    function automatic logic signed [13:0] lower(input logic signed [13:0] a,
                                                 input logic signed [13:0] b);
        return a < b ? a : b;
    endfunction

    function automatic logic signed [13:0] higher(input logic signed [13:0] a,
                                                  input logic signed [13:0] b);
        return a > b ? a : b;
    endfunction

    // samples of the other decision are parked at TOP or BOTTOM, and each step is a tree two
    // comparisons deep to keep it within a cycle
    logic [15:0][13:0] one_value, zero_value;
    for (genvar s = 0; s < 16; s++) begin : g_parked
        assign one_value[s]  = decisions_4[s] ? equalised[s] : TOP;
        assign zero_value[s] = decisions_4[s] ? BOTTOM : equalised[s];
    end

    logic [3:0][13:0] group_low, group_high;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            group_low  <= {4{TOP}};
            group_high <= {4{BOTTOM}};
        end else begin
            for (int g = 0; g < 4; g++) begin
                group_low[g]  <= lower(lower(one_value[4*g], one_value[4*g + 1]),
                                       lower(one_value[4*g + 2], one_value[4*g + 3]));
                group_high[g] <= higher(higher(zero_value[4*g], zero_value[4*g + 1]),
                                        higher(zero_value[4*g + 2], zero_value[4*g + 3]));
            end
        end
    end

    logic signed [13:0] word_low, word_high, window_low, window_high;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_low    <= TOP;
            word_high   <= BOTTOM;
            window_low  <= TOP;
            window_high <= BOTTOM;
            eye         <= '0;
        end else begin
            word_low  <= lower(lower(group_low[0], group_low[1]), lower(group_low[2], group_low[3]));
            word_high <= higher(higher(group_high[0], group_high[1]),
                                higher(group_high[2], group_high[3]));
            if (eye_clear) begin
                window_low  <= TOP;
                window_high <= BOTTOM;
            end else begin
                window_low  <= word_low < window_low ? word_low : window_low;
                window_high <= word_high > window_high ? word_high : window_high;
            end
            // no sample reaches TOP or BOTTOM, so they mark a window without ones or zeros
            eye <= window_low == TOP || window_high == BOTTOM ? '0
                 : 15'(window_low) - 15'(window_high);
        end
    end

endmodule
