// Input sweep of the controller around the real-number model, one line per conversion

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 50.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        test_mode = 1'b0;
    logic        comp;
    logic [5:0]  trim_code = 6'd24;
    logic        swap, ramp_rst, ped_en, ramp_en, test_en, busy, done;
    logic [10:0] count_a, count_b, code;
    logic        clip_low, clip_high;
    logic [5:0]  trim;
    logic [11:0] code_fine;
    real         vin = 0.0;
    real         vref = 1.2;

    adc_ctrl controller (.*);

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

    initial begin
        string output_name;
        real   vin_low, vin_step;
        int    points, repeats, code_setting, file, waited;

        if (!$value$plusargs("out=%s", output_name) || !$value$plusargs("vin_low=%f", vin_low)
            || !$value$plusargs("vin_step=%f", vin_step) || !$value$plusargs("points=%d", points))
            $fatal(1, "model_tb: give +out=FILE +vin_low=V +vin_step=V +points=N");
        if (!$value$plusargs("repeat=%d", repeats)) repeats = 1;
        if ($value$plusargs("trim=%d", code_setting)) trim_code = 6'(code_setting);
        test_mode = $test$plusargs("test");
        file = $fopen(output_name, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", output_name);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        for (int k = 0; k < points * repeats; k++) begin
            vin = vin_low + (k / repeats) * vin_step;
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            waited = 0;
            while (!done && waited < 4000) begin
                @(negedge clk);
                waited++;
            end
            if (!done) $fatal(1, "model_tb: no done at %g V", vin);
            $fdisplay(file, "%.9f %0d %0d %0d %0d %0d %0d", vin, code, count_a, count_b, clip_low, clip_high, code_fine);
        end

        $fclose(file);
        $finish;
    end

endmodule
