`timescale 1ns / 1ps

// Bring-up: common-mode wait with the pads precharged, comparator trim, phase acquisition with
// the taps held, tap adaptation and a PRBS check. The trim runs inside the common-mode wait,
// since TRIM puts the CTLE's dummy pair on the termination centre tap and not on the pads.
// Adaptation ends with a choice among candidate taps, each judged by the monitored eye over a
// window, after which the FFE and DFE taps stay fixed.
// Each waiting state has a time-out and a fault code, and from acquisition on the lane must
// show transitions in every activity window. `fault` is set by reset and only the passed check
// clears it.
module rx_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    input  logic        trim_bypass,
    input  logic        check_bypass,
    input  logic        choice_bypass,
    input  logic [15:0] wait_common_mode,
    input  logic [15:0] wait_enable,
    input  logic [15:0] timeout_trim,
    input  logic [15:0] timeout_acquire,
    input  logic [15:0] wait_adapt,
    input  logic [15:0] timeout_check,
    input  logic [15:0] check_words,
    input  logic [15:0] activity_window,
    input  logic [15:0] choice_words,
    input  logic        trim_done,
    input  logic        trim_failed,
    input  logic        cdr_locked,
    input  logic [15:0] decisions,
    input  logic        prbs_ok,
    input  logic        prbs_lost,
    input  logic signed [14:0] eye,
    output logic [2:0]  state,
    output logic [3:0]  fault_code,
    output logic        fault,
    output logic        link_up,
    output logic        trim_start,
    output logic        trim_active,
    output logic        term_precharge,
    output logic        ctle_en,
    output logic        adc_en,
    output logic        ctle_trim,
    output logic        th_short,
    output logic        taps_hold,
    output logic        cdr_enable,
    output logic        data_valid,
    output logic [1:0]  candidate,
    output logic        choosing,
    output logic        taps_fixed,
    output logic        eye_clear,
    output logic [44:0] candidate_eyes
);

    typedef enum logic [2:0] {
        RESET, COMMON_MODE, TRIM, ACQUIRE, ADAPT, CHECK, LINK, FAILED
    } state_t;

    localparam logic [3:0] NO_FAULT        = 4'd0;
    localparam logic [3:0] TRIM_FAILED     = 4'd1;
    localparam logic [3:0] TRIM_TIMEOUT    = 4'd2;
    localparam logic [3:0] ACQUIRE_TIMEOUT = 4'd3;
    localparam logic [3:0] NO_SIGNAL       = 4'd4;
    localparam logic [3:0] CHECK_TIMEOUT   = 4'd5;
    localparam logic [3:0] LINK_LOST       = 4'd6;

    state_t current;
    logic [15:0] timer;
    logic [15:0] window_timer;
    logic [15:0] transitions;
    logic [15:0] good_words;
    logic        decision_before;

    // transitions of the word
    wire [15:0] changes = decisions ^ {decisions[14:0], decision_before};
    logic [4:0] change_count;
    always_comb begin
        change_count = '0;
        for (int s = 0; s < 16; s++)
            change_count = change_count + 5'(changes[s]);
    end

    // a window's counts are judged one cycle after it ends
    logic [4:0]  changes_last;
    logic [15:0] window_transitions;
    logic        window_done;

    wire [16:0] transitions_sum = {1'b0, transitions} + 17'(changes_last);
    wire [15:0] transitions_next = transitions_sum[16] ? 16'hFFFF : transitions_sum[15:0];
    wire        window_end = window_timer >= activity_window - 16'd1;
    wire        quiet = window_done && window_transitions < activity_window;

    // trim, started once the enables have settled and timed from its start
    logic [15:0] since_enable, trim_timer;
    logic        enables_settled, trim_started, trim_expired;
    wire trim_finished = trim_started && !trim_start && trim_done;
    wire trimming = current == COMMON_MODE || current == TRIM;
    wire        watching = current == ACQUIRE || current == ADAPT || current == CHECK
                        || current == LINK;

    // tap choice: every candidate settles, then its eye is watched for choice_words words
    localparam logic [1:0]  LAST_CANDIDATE = 2'd2;
    localparam logic [16:0] CHOICE_SETTLE  = 17'd16;
    logic [16:0] choice_timer;
    logic [1:0]  best;
    logic signed [14:0] best_eye;
    wire choice_window_end = choice_timer >= CHOICE_SETTLE + {1'b0, choice_words};
    wire better = candidate == 2'd0 || eye > best_eye;
    wire [1:0] winner = better ? candidate : best;

    // time in the current state against its limit, read live from the registers
    logic [15:0] limit;
    always_comb begin
        case (current)
            COMMON_MODE: limit = wait_common_mode;
            ACQUIRE:     limit = timeout_acquire;
            ADAPT:       limit = wait_adapt;
            CHECK:       limit = timeout_check;
            default:     limit = 16'hFFFF;
        endcase
    end
    logic expired;
    state_t last_state;
    wire timed_out = expired && current == last_state;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current         <= RESET;
            last_state      <= RESET;
            fault_code      <= NO_FAULT;
            timer           <= '0;
            expired         <= 1'b0;
            window_timer    <= '0;
            transitions     <= '0;
            good_words      <= '0;
            decision_before <= 1'b0;
            trim_start      <= 1'b0;
            changes_last    <= '0;
            window_transitions <= '0;
            window_done     <= 1'b0;
            since_enable    <= '0;
            trim_timer      <= '0;
            enables_settled <= 1'b0;
            trim_started    <= 1'b0;
            trim_expired    <= 1'b0;
            candidate       <= '0;
            choosing        <= 1'b0;
            taps_fixed      <= 1'b0;
            eye_clear       <= 1'b0;
            candidate_eyes  <= '0;
            choice_timer    <= '0;
            best            <= '0;
            best_eye        <= '0;
        end else begin
            decision_before <= decisions[15];
            eye_clear       <= 1'b0;
            if (current != ADAPT)
                choosing <= 1'b0;
            if (current == RESET) begin
                candidate  <= '0;
                taps_fixed <= 1'b0;
            end
            changes_last    <= change_count;
            trim_start      <= 1'b0;
            window_done     <= watching && window_end;
            if (window_end)
                window_transitions <= transitions_next;
            // time in state; the comparison is registered and restarts with every new state
            last_state <= current;
            if (current != last_state) begin
                timer   <= '0;
                expired <= 1'b0;
            end else begin
                if (timer != 16'hFFFF)
                    timer <= timer + 16'd1;
                expired <= timer >= limit;
            end

            // activity window
            if (!watching || window_end) begin
                window_timer <= '0;
                transitions  <= '0;
            end else begin
                window_timer <= window_timer + 16'd1;
                transitions  <= transitions_next;
            end

            // time since the enables and since the trim's start
            if (current == RESET) begin
                since_enable    <= '0;
                enables_settled <= 1'b0;
                trim_started    <= 1'b0;
            end else begin
                if (since_enable != 16'hFFFF)
                    since_enable <= since_enable + 16'd1;
                enables_settled <= since_enable >= wait_enable;
            end
            if (current == RESET || trim_start) begin
                trim_timer   <= '0;
                trim_expired <= 1'b0;
            end else if (trim_started && !trim_done) begin
                if (trim_timer != 16'hFFFF)
                    trim_timer <= trim_timer + 16'd1;
                trim_expired <= trim_timer >= timeout_trim;
            end

            if (restart) begin
                current    <= RESET;
                fault_code <= NO_FAULT;
            end else if (watching && quiet) begin
                current    <= FAILED;
                fault_code <= NO_SIGNAL;
            end else if (trimming && trim_finished && trim_failed) begin
                current    <= FAILED;
                fault_code <= TRIM_FAILED;
            end else if (trimming && trim_expired) begin
                current    <= FAILED;
                fault_code <= TRIM_TIMEOUT;
            end else begin
                if (trimming && !trim_bypass && !trim_started && enables_settled) begin
                    trim_start   <= 1'b1;
                    trim_started <= 1'b1;
                end
                case (current)
                    RESET: begin
                        current <= COMMON_MODE;
                    end
                    COMMON_MODE: if (timed_out) begin
                        if (trim_bypass)
                            current <= ACQUIRE;
                        else
                            current <= TRIM;
                    end
                    TRIM: if (trim_finished || trim_bypass)
                        current <= ACQUIRE;
                    ACQUIRE: begin
                        if (cdr_locked) begin
                            current <= ADAPT;
                        end else if (timed_out) begin
                            current    <= FAILED;
                            fault_code <= ACQUIRE_TIMEOUT;
                        end
                    end
                    ADAPT: begin
                        if (choosing) begin
                            choice_timer <= choice_timer + 17'd1;
                            if (choice_timer == CHOICE_SETTLE - 17'd1)
                                eye_clear <= 1'b1;
                            if (choice_window_end) begin
                                choice_timer <= '0;
                                candidate_eyes[15*candidate +: 15] <= eye;
                                best     <= winner;
                                best_eye <= better ? eye : best_eye;
                                if (candidate == LAST_CANDIDATE) begin
                                    candidate <= winner;
                                    choosing  <= 1'b0;
                                end else begin
                                    candidate <= candidate + 2'd1;
                                end
                            end
                        end else if (timed_out && !choice_bypass && !taps_fixed) begin
                            choosing     <= 1'b1;
                            taps_fixed   <= 1'b1;
                            candidate    <= '0;
                            choice_timer <= '0;
                        end else if (timed_out) begin
                            if (check_bypass)
                                current <= LINK;
                            else
                                current <= CHECK;
                            good_words <= '0;
                        end
                    end
                    CHECK: begin
                        good_words <= prbs_ok ? good_words + 16'd1 : '0;
                        if (prbs_ok && good_words >= check_words - 16'd1) begin
                            current <= LINK;
                        end else if (timed_out) begin
                            current    <= FAILED;
                            fault_code <= CHECK_TIMEOUT;
                        end
                    end
                    LINK: if (!check_bypass && prbs_lost) begin
                        current    <= FAILED;
                        fault_code <= LINK_LOST;
                    end
                    default: ;
                endcase
            end
        end
    end

    // registered controls
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fault          <= 1'b1;
            link_up        <= 1'b0;
            term_precharge <= 1'b1;
            ctle_en        <= 1'b0;
            adc_en         <= 1'b0;
            ctle_trim      <= 1'b1;
            th_short       <= 1'b1;
            taps_hold      <= 1'b1;
            cdr_enable     <= 1'b0;
            trim_active    <= 1'b0;
            data_valid     <= 1'b0;
        end else begin
            fault          <= current != LINK;
            link_up        <= current == LINK;
            term_precharge <= current == RESET || current == COMMON_MODE;
            ctle_en        <= current != RESET;
            adc_en         <= current != RESET;
            ctle_trim      <= current == RESET || current == COMMON_MODE || current == TRIM;
            th_short       <= current == RESET || current == COMMON_MODE || current == TRIM;
            taps_hold      <= current == RESET || current == COMMON_MODE || current == TRIM
                           || current == ACQUIRE;
            cdr_enable     <= current == ACQUIRE || current == ADAPT || current == CHECK
                           || current == LINK || current == FAILED;
            trim_active    <= current == COMMON_MODE || current == TRIM;
            data_valid     <= current == ADAPT || current == CHECK || current == LINK;
        end
    end

    assign state = current;

endmodule
