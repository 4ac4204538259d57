`timescale 1ns / 1ps

// APB registers on clk_word, one 16-bit register an address and no wait states. Control sits
// from 0x00, manual trim codes from 0x20 and status from 0x40, and 0x80 to 0xFF is left to the
// eye scope. The address is registered in the setup phase and the access phase reads the
// registers live, so a read right after a write returns the new value.
module rx_regs (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          psel,
    input  logic          penable,
    input  logic          pwrite,
    input  logic [7:0]    paddr,
    input  logic [15:0]   pwdata,
    output logic [15:0]   prdata,
    output logic          pready,

    // control
    output logic          restart,
    output logic          error_clear,
    output logic          trim_bypass,
    output logic          check_bypass,
    output logic          choice_bypass,
    output logic          cdr_freeze,
    output logic          taps_freeze,
    output logic          taps_hold,
    output logic          code_manual,
    output logic          cdr_invert,
    output logic [3:0]    adapt_enable,
    output logic          long_pattern,
    output logic          generate_enable,
    output logic          word_from_generator,
    output logic [30:0]   seed,
    output logic          seed_load,
    output logic [3:0]    gain_proportional,
    output logic [3:0]    gain_integral,
    output logic signed [7:0] lock_offset,
    output logic [6:0]    manual_code,
    output logic [3:0]    mu_ffe,
    output logic [3:0]    mu_dfe,
    output logic [3:0]    mu_level,
    output logic signed [7:0] init_pre,
    output logic signed [7:0] init_post,
    output logic signed [7:0] init_dfe,
    output logic [7:0]    init_level,
    output logic [15:0]   wait_common_mode,
    output logic [15:0]   wait_enable,
    output logic [15:0]   timeout_trim,
    output logic [15:0]   timeout_acquire,
    output logic [15:0]   lock_words,
    output logic [15:0]   wait_adapt,
    output logic [15:0]   timeout_check,
    output logic [15:0]   check_words,
    output logic [15:0]   activity_window,
    output logic [15:0]   choice_words,
    output logic [167:0]  manual_trim,

    // status
    input  logic [2:0]    state,
    input  logic [3:0]    fault_code,
    input  logic          fault,
    input  logic          link_up,
    input  logic          trim_busy,
    input  logic          trim_failed,
    input  logic [27:0]   trim_failed_comparator,
    input  logic [167:0]  trim_code,
    input  logic          prbs_locked,
    input  logic          seed_rejected,
    input  logic          alignment_lost,
    input  logic [15:0]   error_count,
    input  logic [6:0]    code,
    input  logic signed [9:0] detector,
    input  logic signed [7:0] tap_pre,
    input  logic signed [7:0] tap_post,
    input  logic signed [7:0] tap_dfe,
    input  logic [7:0]    level,
    input  logic [1:0]    candidate,
    input  logic          choosing,
    input  logic          taps_fixed,
    input  logic [44:0]   candidate_eyes,
    input  logic signed [14:0] eye
);

    assign pready = 1'b1;

    wire write = psel && penable && pwrite;

    // sticky flags
    logic seed_rejected_seen, alignment_lost_seen;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seed_rejected_seen  <= 1'b0;
            alignment_lost_seen <= 1'b0;
        end else if (error_clear) begin
            seed_rejected_seen  <= 1'b0;
            alignment_lost_seen <= 1'b0;
        end else begin
            seed_rejected_seen  <= seed_rejected_seen || seed_rejected;
            alignment_lost_seen <= alignment_lost_seen || alignment_lost;
        end
    end

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart             <= 1'b0;
            error_clear         <= 1'b0;
            trim_bypass         <= 1'b0;
            check_bypass        <= 1'b0;
            choice_bypass       <= 1'b0;
            cdr_freeze          <= 1'b0;
            taps_freeze         <= 1'b0;
            taps_hold           <= 1'b0;
            code_manual         <= 1'b0;
            cdr_invert          <= 1'b0;
            adapt_enable        <= 4'b1111;
            long_pattern        <= 1'b0;
            generate_enable     <= 1'b0;
            word_from_generator <= 1'b0;
            seed                <= '1;
            seed_load           <= 1'b0;
            gain_proportional   <= 4'd10;
            gain_integral       <= 4'd5;
            lock_offset         <= '0;
            manual_code         <= '0;
            mu_ffe              <= 4'd3;
            mu_dfe              <= 4'd3;
            mu_level            <= 4'd3;
            init_pre            <= '0;
            init_post           <= '0;
            init_dfe            <= '0;
            init_level          <= 8'd40;
            wait_common_mode    <= 16'd1920;
            wait_enable         <= 16'd256;
            timeout_trim        <= 16'd1024;
            timeout_acquire     <= 16'd8192;
            lock_words          <= 16'd128;
            wait_adapt          <= 16'd512;
            timeout_check       <= 16'd2048;
            check_words         <= 16'd256;
            activity_window     <= 16'd256;
            choice_words        <= 16'd64;
            manual_trim         <= '0;
        end else begin
            restart     <= 1'b0;
            error_clear <= 1'b0;
            seed_load   <= 1'b0;
            if (write) begin
                case (paddr)
                    8'h00: begin
                        restart      <= pwdata[0];
                        error_clear  <= pwdata[1];
                        trim_bypass  <= pwdata[2];
                        check_bypass <= pwdata[3];
                        cdr_freeze   <= pwdata[4];
                        taps_freeze  <= pwdata[5];
                        taps_hold    <= pwdata[6];
                        code_manual  <= pwdata[7];
                        cdr_invert   <= pwdata[8];
                        adapt_enable <= pwdata[12:9];
                        choice_bypass <= pwdata[13];
                    end
                    8'h01: begin
                        long_pattern        <= pwdata[0];
                        generate_enable     <= pwdata[1];
                        word_from_generator <= pwdata[2];
                    end
                    8'h02: seed[15:0] <= pwdata;
                    8'h03: begin
                        seed[30:16] <= pwdata[14:0];
                        seed_load   <= 1'b1;
                    end
                    8'h04: begin
                        gain_proportional <= pwdata[3:0];
                        gain_integral     <= pwdata[7:4];
                    end
                    8'h05: lock_offset <= pwdata[7:0];
                    8'h06: manual_code <= pwdata[6:0];
                    8'h07: begin
                        mu_ffe   <= pwdata[3:0];
                        mu_dfe   <= pwdata[7:4];
                        mu_level <= pwdata[11:8];
                    end
                    8'h08: begin
                        init_pre  <= pwdata[7:0];
                        init_post <= pwdata[15:8];
                    end
                    8'h09: begin
                        init_dfe   <= pwdata[7:0];
                        init_level <= pwdata[15:8];
                    end
                    8'h0A: wait_common_mode <= pwdata;
                    8'h0B: timeout_trim     <= pwdata;
                    8'h0C: timeout_acquire  <= pwdata;
                    8'h0D: wait_adapt       <= pwdata;
                    8'h0E: timeout_check    <= pwdata;
                    8'h0F: check_words      <= pwdata;
                    8'h10: activity_window  <= pwdata;
                    8'h11: lock_words       <= pwdata;
                    8'h12: wait_enable      <= pwdata;
                    8'h13: choice_words     <= pwdata;
                    default: ;
                endcase
                for (int i = 0; i < 14; i++) begin
                    if (paddr == 8'h20 + 8'(i)) begin
                        manual_trim[12*i +: 6]     <= pwdata[5:0];
                        manual_trim[12*i + 6 +: 6] <= pwdata[13:8];
                    end
                end
            end
        end
    end

    // reads
    logic [7:0] address;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            address <= '0;
        else if (psel && !penable)
            address <= paddr;
    end

    logic [15:0] value;
    always_comb begin
        value = '0;
        case (address)
            8'h00: value = {2'd0, choice_bypass, adapt_enable, cdr_invert, code_manual, taps_hold, taps_freeze,
                            cdr_freeze, check_bypass, trim_bypass, 2'd0};
            8'h01: value = {13'd0, word_from_generator, generate_enable, long_pattern};
            8'h02: value = seed[15:0];
            8'h03: value = {1'b0, seed[30:16]};
            8'h04: value = {8'd0, gain_integral, gain_proportional};
            8'h05: value = {8'd0, lock_offset};
            8'h06: value = {9'd0, manual_code};
            8'h07: value = {4'd0, mu_level, mu_dfe, mu_ffe};
            8'h08: value = {init_post, init_pre};
            8'h09: value = {init_level, init_dfe};
            8'h0A: value = wait_common_mode;
            8'h0B: value = timeout_trim;
            8'h0C: value = timeout_acquire;
            8'h0D: value = wait_adapt;
            8'h0E: value = timeout_check;
            8'h0F: value = check_words;
            8'h10: value = activity_window;
            8'h11: value = lock_words;
            8'h12: value = wait_enable;
            8'h13: value = choice_words;
            8'h40: value = {1'b0, trim_busy, alignment_lost_seen || alignment_lost,
                            seed_rejected_seen || seed_rejected, prbs_locked, trim_failed, link_up,
                            fault, fault_code, 1'b0, state};
            8'h41: value = error_count;
            8'h42: value = {9'd0, code};
            8'h43: value = {tap_post, tap_pre};
            8'h44: value = {level, tap_dfe};
            8'h45: value = {{6{detector[9]}}, detector};
            8'h46: value = trim_failed_comparator[15:0];
            8'h47: value = {4'd0, trim_failed_comparator[27:16]};
            8'h48: value = {10'd0, taps_fixed, choosing, 2'd0, candidate};
            8'h49: value = {candidate_eyes[14], candidate_eyes[14:0]};
            8'h4A: value = {candidate_eyes[29], candidate_eyes[29:15]};
            8'h4B: value = {candidate_eyes[44], candidate_eyes[44:30]};
            8'h4C: value = {eye[14], eye};
            default: ;
        endcase
        for (int i = 0; i < 14; i++) begin
            if (address == 8'h20 + 8'(i))
                value = {2'd0, manual_trim[12*i + 6 +: 6], 2'd0, manual_trim[12*i +: 6]};
            if (address == 8'h50 + 8'(i))
                value = {2'd0, trim_code[12*i + 6 +: 6], 2'd0, trim_code[12*i +: 6]};
        end
    end

    // Only the address is registered, so prdata follows a register that changes during the
    // access phase; every source is a flop, and no path runs from paddr to prdata.
    assign prdata = psel && penable ? value : '0;

endmodule
