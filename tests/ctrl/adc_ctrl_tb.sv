// Self-checking testbench of adc_ctrl around the real-number model of the analog part

`timescale 1ns / 1ps

module adc_ctrl_tb;

    localparam real PERIOD = 50.0;
    localparam int ZERO_NORMAL = 14;
    localparam int ZERO_TEST = 3;
    localparam int SEED = 12345;
    localparam int TRIM_DEFAULT = 24;

    // The ideal tables of tests/cases/ctrl: RAMP moves 1.171875 mV a clock in
    // normal mode and eight times that in test mode, from -20 mV, with a lag of
    // 0.6 clocks.
    localparam real STEP_NORMAL = 1.2 / 1024;
    localparam real STEP_TEST = 8 * STEP_NORMAL;
    localparam real RAMP_START = -0.02;
    localparam real LAG_CLOCKS = 0.6;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        test_mode = 1'b0;
    logic        comp;
    logic [5:0]  trim_code = 6'd45;
    logic        swap, ramp_rst, ped_en, ramp_en, test_en, busy, done;
    logic [10:0] count_a, count_b, code;
    logic        clip_low, clip_high;
    logic [5:0]  trim;
    logic [11:0] code_fine;
    real         vin = 0.6;
    real         vref = 1.2;

    int failures = 0;
    int reset_unknowns = 0;
    int seed = SEED;

    adc_ctrl #(.ZERO_NORMAL(ZERO_NORMAL), .ZERO_TEST(ZERO_TEST)) dut (.*);

    ramp_adc_model analog (
        .vin     (vin),
        .vref    (vref),
        .swap    (swap),
        .ramp_rst(ramp_rst),
        .ped_en  (ped_en),
        .ramp_en (ramp_en),
        .test    (test_en),
        .comp    (comp)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Each case is given as the trip times of the two halves, in clocks from ramp
    // release. A negative time means the comparator is already tripped when the
    // pedestal is removed, as for an input below the ramp start. The input and
    // the offset of the two swap states follow from the ideal ramp.
    task automatic set_trips(input real trip_a, input real trip_b, input logic mode);
        real step, level_a, level_b;
        step = mode ? STEP_TEST : STEP_NORMAL;
        level_a = RAMP_START + (trip_a - LAG_CLOCKS) * step;
        level_b = RAMP_START + (trip_b - LAG_CLOCKS) * step;
        vin = (level_a + level_b) / 2;
        analog.offset_value[0][0] = (level_a - level_b) / 2;
        analog.offset_value[1][0] = (level_b - level_a) / 2;
    endtask

    function automatic real trip_of(input real level, input logic mode);
        return (level - RAMP_START) / (mode ? STEP_TEST : STEP_NORMAL) + LAG_CLOCKS;
    endfunction

    // Sequence timing
    realtime half_start, ped_rise, ped_fall, reset_fall, release_time;

    always @(posedge busy) half_start = $realtime;
    always @(posedge swap) half_start = $realtime;
    always @(posedge ped_en) ped_rise = $realtime;
    always @(negedge ped_en) ped_fall = $realtime;
    always @(negedge ramp_rst) reset_fall = $realtime;

    always @(posedge ramp_en) begin
        release_time = $realtime;
        check_close("ped_en rise", ped_rise - half_start, 16 * PERIOD);
        check_close("ramp_rst fall", reset_fall - half_start, 32 * PERIOD);
        check_close("ped_en fall", ped_fall - half_start, 33 * PERIOD);
        check_close("ramp_en rise", release_time - half_start, (swap ? 41.5 : 41.0) * PERIOD);
    end

    always @(posedge done) begin
        @(negedge clk);
        @(negedge clk);
        if (done) fail("done is longer than one clock");
    end

    // Icarus 13 gives $isunknown of a concatenation as 1, so the reduction XOR is used.
    task automatic check_known;
        if ((^{swap, ramp_rst, ped_en, ramp_en, test_en, busy, done, count_a, count_b, code, clip_low, clip_high, trim, code_fine}) === 1'bx)
            reset_unknowns++;
    endtask

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0t ns: %s", $realtime, message);
    endtask

    task automatic check_trim_default(input string when);
        if (trim !== 6'(TRIM_DEFAULT)) fail($sformatf("trim %0d %s, expected %0d", trim, when, TRIM_DEFAULT));
    endtask

    task automatic check_close(input string name, input realtime measured, input realtime expected);
        if (measured < expected - 1.0 || measured > expected + 1.0)
            fail($sformatf("%s after %0.1f ns, expected %0.1f ns", name, measured, expected));
    endtask

    // Expected results of one conversion
    // The first half counts floor(trip) + 2 and the second, released half a clock
    // later, floor(trip + 1/2) + 2. Two of each are synchroniser latency.
    task automatic half_count(input real trip, input logic second, input int window,
                              output int count, output logic low, output logic high);
        low = 1'b0;
        high = 1'b0;
        if (trip < 0.0) begin
            count = 0;
            low = 1'b1;
        end else begin
            if (second) count = $rtoi($ceil(trip - 0.5)) + 2;
            else count = $rtoi($ceil(trip)) + 1;
            if (count < 2) count = 2;
            if (count > window) begin
                count = window;
                high = 1'b1;
            end
        end
    endtask

    task automatic convert(input real first, input real second, input logic mode);
        int expect_a, expect_b, expect_code, expect_fine, window, zero, cycles;
        logic low_a, high_a, low_b, high_b, low_code;
        logic [5:0] held, next;

        set_trips(first, second, mode);
        test_mode = mode;
        window = mode ? 192 : 1536;
        zero = mode ? ZERO_TEST : ZERO_NORMAL;
        half_count(first, 1'b0, window, expect_a, low_a, high_a);
        half_count(second, 1'b1, window, expect_b, low_b, high_b);
        expect_code = (expect_a + expect_b + 1) / 2 - zero;
        low_code = expect_code <= 0;
        if (low_code) expect_code = 0;
        expect_fine = expect_a + expect_b - 2 * zero;
        if (expect_fine < 0) expect_fine = 0;

        // A new trim code for each conversion, set with start, and another one sent while it runs
        held = 6'($urandom_range(0, 63));
        next = held ^ 6'($urandom_range(1, 63));
        trim_code = ~held;
        @(negedge clk);
        if (trim !== ~held) fail($sformatf("trim %0d while idle, expected trim_code %0d", trim, ~held));
        @(negedge clk);
        start = 1'b1;
        trim_code = held;
        @(negedge clk);
        start = 1'b0;
        if (!busy) fail("busy not set after start");
        if (trim !== held) fail($sformatf("trim %0d after start, expected trim_code %0d at start", trim, held));

        cycles = 0;
        while (!done && cycles < 4000) begin
            @(negedge clk);
            cycles++;
            // A second start while busy must change nothing
            if (cycles == 20) start = 1'b1;
            if (cycles == 21) start = 1'b0;
            if (cycles == 30) trim_code = next;
            if (trim !== held) fail($sformatf("trim %0d in a conversion, expected %0d held from start", trim, held));
        end
        start = 1'b0;

        if (!done) begin
            fail($sformatf("no done for trips %0.3f %0.3f", first, second));
            return;
        end
        if (busy) fail("busy still set with done");
        @(negedge clk);
        if (trim !== next) fail($sformatf("trim %0d on the idle clock after done, expected trim_code %0d", trim, next));
        if (count_a != expect_a || count_b != expect_b || code != expect_code
            || clip_low != (low_a | low_b | low_code) || clip_high != (high_a | high_b))
            fail($sformatf("mode %0d trips %0.3f %0.3f: counts %0d %0d code %0d clips %b%b, expected %0d %0d code %0d clips %b%b",
                           mode, first, second, count_a, count_b, code, clip_low, clip_high,
                           expect_a, expect_b, expect_code, low_a | low_b | low_code, high_a | high_b));
        if (code_fine != expect_fine)
            fail($sformatf("mode %0d trips %0.3f %0.3f: code_fine %0d, expected %0d",
                           mode, first, second, code_fine, expect_fine));

        // Results stay put while idle, with test_mode moved for the next conversion.
        // test_en follows test_mode while idle, so this catches a zero constant taken from it.
        repeat (10) @(negedge clk);
        test_mode = ~mode;
        repeat (10) @(negedge clk);
        if (busy) fail("a start while busy began another conversion");
        if (count_a != expect_a || count_b != expect_b || code != expect_code || code_fine != expect_fine)
            fail("results changed while idle");
    endtask

    task automatic convert_volts(input real level, input real offset, input logic mode);
        convert(trip_of(level + offset, mode), trip_of(level - offset, mode), mode);
    endtask

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
    endfunction

    // Stimulus
    initial begin : stimulus
        real input_clocks, offset;

        rst_n = 1'b0;
        #1;
        check_known();
        check_trim_default("in reset");
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        check_known();
        check_trim_default("after reset, before the first clock");
        @(negedge clk);
        if (trim !== trim_code) fail($sformatf("trim %0d after the first idle clock, expected trim_code %0d", trim, trim_code));

        // Every code, a clock each, while idle
        for (int value = 0; value < 64; value++) begin
            trim_code = 6'(value);
            @(negedge clk);
            if (trim !== trim_code) fail($sformatf("trim %0d while idle, expected trim_code %0d", trim, trim_code));
        end

        // Mid-scale with an offset in either order
        convert(530.3, 520.7, 1'b0);
        convert(520.7, 530.3, 1'b0);
        convert(55.2, 55.2, 1'b1);

        // Averages just at and just above the zero constants, no half clipped
        convert(12.3, 12.3, 1'b0);
        convert(13.3, 13.3, 1'b0);
        convert(1.3, 1.3, 1'b1);
        convert(2.3, 2.3, 1'b1);

        // Sums one above twice the zero constants, the smallest odd code_fine
        convert(12.3, 12.8, 1'b0);
        convert(1.3, 1.8, 1'b1);

        // Half-clock interleave: trips just either side of the half point
        convert(10.45, 10.45, 1'b0);
        convert(10.55, 10.55, 1'b0);

        // Clipping at both ends
        convert(-1.0, 3.2, 1'b0);
        convert(3.2, -1.0, 1'b1);
        convert(1600.0, 1530.4, 1'b0);
        convert(190.4, 250.0, 1'b1);

        // Random inputs and offsets in both modes
        repeat (60) begin
            input_clocks = uniform(0.1, 1200.0);
            offset = uniform(-8.0, 8.0);
            convert(input_clocks + offset, input_clocks - offset, 1'b0);
        end
        repeat (60) begin
            input_clocks = uniform(0.1, 150.0);
            offset = uniform(-1.0, 1.0);
            convert(input_clocks + offset, input_clocks - offset, 1'b1);
        end

        // Zero and full scale in volts, both modes
        convert_volts(0.0, 0.002, 1'b0);
        convert_volts(1.2, -0.003, 1'b0);
        convert_volts(0.0, -0.004, 1'b1);
        convert_volts(1.2, 0.004, 1'b1);

        // Reset in the middle of a conversion
        set_trips(300.2, 300.2, 1'b0);
        test_mode = 1'b0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (200) @(negedge clk);
        rst_n = 1'b0;
        #1;
        check_known();
        if (busy || ramp_en || !ramp_rst || swap) fail("reset left the sequence running");
        check_trim_default("after reset in mid-conversion");
        @(negedge clk) rst_n = 1'b1;
        convert(12.3, 12.3, 1'b0);

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
