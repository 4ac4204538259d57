`timescale 1ns / 1ps

// rx_dsp with held taps, steps from +steps=FILE
module tb_dsp;
    logic clk = 1'b0, rst_n = 1'b0;
    logic [47:0] codes = '0;
    logic hold = 1'b1, eye_clear = 1'b0;
    logic [1:0] candidate = '0;
    logic signed [7:0] init_pre = '0, init_post = '0, init_dfe = '0;

    wire [15:0] decisions;
    wire [63:0] raw;
    wire [95:0] sample;
    wire [223:0] sample_fine;
    wire signed [7:0] tap_pre, tap_post, tap_dfe;
    wire [7:0] level;
    wire signed [14:0] eye;

    rx_dsp dut (
        .clk, .rst_n, .codes, .hold, .freeze(1'b1), .taps_fixed(1'b1), .candidate, .eye_clear,
        .adapt_enable(4'b0000), .mu_ffe(4'd3), .mu_dfe(4'd3), .mu_level(4'd3), .init_pre,
        .init_post, .init_dfe, .init_level(8'd40), .decisions, .raw, .sample, .sample_fine,
        .tap_pre, .tap_post, .tap_dfe, .level, .eye
    );

    always #4 clk = ~clk;

    // a step is four integers: 0 taps (pre, post, DFE), 1 candidate, 2 clear the monitor,
    // 3 one word of codes in three 16-bit parts, low first, 4 print
    integer fd, fields, step, first, second, third;
    string path;

    initial begin
        if (!$value$plusargs("steps=%s", path)) $fatal(1, "no +steps file");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        #10 rst_n = 1'b1;
        forever begin
            fields = $fscanf(fd, "%d %d %d %d\n", step, first, second, third);
            if (fields == -1) break;
            // Icarus reads x and z as numbers, so they are refused here
            if (fields != 4 || $isunknown({step, first, second, third})) $fatal(1, "garbled step");
            @(negedge clk);
            eye_clear = 1'b0;
            case (step)
                0: begin
                    init_pre = 8'(first);
                    init_post = 8'(second);
                    init_dfe = 8'(third);
                    hold = 1'b1;
                    @(negedge clk) hold = 1'b0;
                end
                1: candidate = 2'(first);
                2: eye_clear = 1'b1;
                3: codes = {16'(third), 16'(second), 16'(first)};
                4: $display("eye %0d taps %0d %0d %0d", eye, tap_pre, tap_post, tap_dfe);
                default: $fatal(1, "unknown step %0d", step);
            endcase
        end
        $finish;
    end
endmodule
