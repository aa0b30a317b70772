// adc_ctrl with its ports packed into vectors for ngspice d_cosim

`timescale 1ns / 1ps

// d_cosim lists each vector's bits most significant first, so the deck's node
// lists follow the concatenations below. The outputs are split in two because
// the Icarus bridge of ngspice 45 passes no port wider than 32 bits (a 42-bit
// port left every output at zero or hung the run). The trim bits ride on the
// controls, which leaves them at 26 bits.
// d_cosim holds every output at zero until its first input event, which is also
// what the operating point sees. ramp_rst leaves inverted so that the operating
// point starts with the ramp reset closed, as after a controller reset.
module adc_ctrl_cosim (
    input  wire [10:0] inputs,
    output wire [25:0] controls,
    output wire [21:0] counts
);

    logic        swap, ramp_rst, ped_en, ramp_en, test_en, busy, done;
    logic        clip_low, clip_high;
    logic [10:0] count_a, count_b, code;
    logic [5:0]  trim;

    adc_ctrl controller (
        .clk      (inputs[10]),
        .rst_n    (inputs[9]),
        .start    (inputs[8]),
        .test_mode(inputs[7]),
        .comp     (inputs[6]),
        .trim_code(inputs[5:0]),
        .swap     (swap),
        .ramp_rst (ramp_rst),
        .ped_en   (ped_en),
        .ramp_en  (ramp_en),
        .test_en  (test_en),
        .busy     (busy),
        .done     (done),
        .count_a  (count_a),
        .count_b  (count_b),
        .code     (code),
        .clip_low (clip_low),
        .clip_high(clip_high),
        .trim     (trim)
    );

    assign controls = {swap, ~ramp_rst, ped_en, ramp_en, test_en, busy, done, clip_low, clip_high, code, trim};
    assign counts = {count_a, count_b};

endmodule
