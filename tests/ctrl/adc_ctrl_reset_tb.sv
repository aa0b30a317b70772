// Reset test of adc_ctrl: every output must be known from reset on, and trim at its default in reset

`timescale 1ns / 1ps

module adc_ctrl_reset_tb;

    localparam real PERIOD = 50.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'bx;
    logic        start = 1'bx;
    logic        test_mode = 1'bx;
    logic        comp = 1'bx;
    logic [5:0]  trim_code = 6'bx;
    logic        swap, ramp_rst, ped_en, ramp_en, test_en, busy, done;
    logic [10:0] count_a, count_b, code;
    logic        clip_low, clip_high;
    logic [5:0]  trim;
    logic [11:0] code_fine;

    localparam int TRIM_DEFAULT = 24;

    int reset_unknowns = 0;
    int reset_failures = 0;
    int checks = 0;

    adc_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction XOR is used.
    task automatic check_known(input string when);
        checks++;
        if ((^{swap, ramp_rst, ped_en, ramp_en, test_en, busy, done, count_a, count_b, code, clip_low, clip_high, trim, code_fine}) === 1'bx) begin
            reset_unknowns++;
            $display("unknown output %s at %0t ns", when, $realtime);
        end
        if (!rst_n && trim !== 6'(TRIM_DEFAULT)) begin
            reset_failures++;
            $display("FAIL: trim %b in reset %s at %0t ns, expected %0d", trim, when, $realtime, TRIM_DEFAULT);
        end
    endtask

    // Checked on both clock edges once reset has been asserted
    logic watching = 1'b0;
    always @(clk) if (watching) check_known("while running");

    initial begin
        // Power-up: every input unknown, then reset asserted with the inputs still unknown
        #10;
        rst_n = 1'b0;
        #1 check_known("at reset");
        watching = 1'b1;
        repeat (4) @(negedge clk);

        // Inputs become known before reset is released
        start = 1'b0;
        test_mode = 1'b0;
        comp = 1'b0;
        trim_code = 6'd51;
        @(negedge clk) rst_n = 1'b1;
        repeat (10) @(negedge clk);

        // One conversion in each mode, the comparator tripping mid-way in each half
        for (int mode = 0; mode < 2; mode++) begin
            test_mode = mode[0];
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            while (!done) begin
                @(negedge clk);
                comp = ramp_en && ($urandom_range(0, 15) == 0) ? ~swap : comp;
                if (ramp_rst) comp = swap;
            end
            repeat (5) @(negedge clk);
        end

        // Reset in mid-conversion with the inputs unknown again
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (60) @(negedge clk);
        start = 1'bx;
        test_mode = 1'bx;
        comp = 1'bx;
        trim_code = 6'bx;
        #7 rst_n = 1'b0;
        #1 check_known("after reset in mid-conversion");
        repeat (4) @(negedge clk);

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
