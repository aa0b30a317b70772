// Controller of the single-slope converter. A conversion is two halves, each with
// a 41-clock reset and pedestal sequence followed by a count of rising clock edges
// from ramp release to the synchronised comparator trip. The second half swaps the
// comparator inputs and releases the ramp on a falling edge, so the two counts
// quantise half a clock apart and their rounded average cancels the offset.
// clip_low is also raised when the average does not exceed the mode's zero
// constant, so a saturated code at the bottom of the range is never silent.
// code_fine gives the same result at half-count resolution, without the rounding.
// The slope trim is taken from trim_code on every idle clock and held through a
// conversion, so the ramp capacitor cannot change under a count.

module adc_ctrl #(
    parameter int ZERO_NORMAL = 14,
    parameter int ZERO_TEST = 3,
    parameter int TRIM_DEFAULT = 24
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        test_mode,
    input  logic        comp,
    input  logic [5:0]  trim_code,
    output logic        swap,
    output logic        ramp_rst,
    output logic        ped_en,
    output logic        ramp_en,
    output logic        test_en,
    output logic        busy,
    output logic        done,
    output logic [10:0] count_a,
    output logic [10:0] count_b,
    output logic [10:0] code,
    output logic        clip_low,
    output logic        clip_high,
    output logic [5:0]  trim,
    output logic [11:0] code_fine
);

    // Half-conversion timing, in clocks from the half's start
    localparam int PED_ON = 16;
    localparam int RESET_OFF = 32;
    localparam int PED_OFF = 33;
    localparam int RELEASE = 41;

    localparam int WINDOW_NORMAL = 1536;
    localparam int WINDOW_TEST = 192;

    typedef enum logic [1:0] {
        IDLE,
        PREPARE,
        COUNT
    } state_t;

    state_t      state;
    logic [5:0]  step;
    logic [10:0] count;
    logic [10:0] first_count;
    logic        first_low;
    logic        first_high;
    logic        second_half;
    logic        counting;
    logic        release_late;
    logic        comp_meta;
    logic        comp_sync;

    logic        tripped;
    logic [10:0] window;
    logic        half_end;
    logic        end_low;
    logic        end_high;
    logic [11:0] sum;
    logic [10:0] average;
    logic [10:0] zero;
    logic        at_zero;

    // Comparator synchroniser
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_meta <= 1'b0;
            comp_sync <= 1'b0;
        end else begin
            comp_meta <= comp;
            comp_sync <= comp_meta;
        end
    end

    assign tripped = comp_sync ^ swap;
    assign window = test_en ? 11'(WINDOW_TEST) : 11'(WINDOW_NORMAL);
    assign end_low = tripped && count == 11'd0;
    assign end_high = !tripped && count == window;
    assign half_end = state == COUNT && (tripped || count == window);

    // Rounded average less the zero constant
    assign sum = {1'b0, first_count} + {1'b0, count} + 12'd1;
    assign average = sum[11:1];
    assign zero = test_en ? 11'(ZERO_TEST) : 11'(ZERO_NORMAL);
    assign at_zero = average <= zero;

    // Half-count result
    // Taken from code and the sum's parity, not from zero, because test_en follows
    // test_mode while idle. Whenever code is above 0, 2 x code less the parity is the
    // sum less twice the zero constant of the conversion's own mode.
    assign code_fine = code == 11'd0 ? 12'd0 : {code, 1'b0} - 12'(count_a[0] ^ count_b[0]);

    // Sequencer and counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            step <= '0;
            count <= '0;
            first_count <= '0;
            first_low <= 1'b0;
            first_high <= 1'b0;
            second_half <= 1'b0;
            counting <= 1'b0;
            swap <= 1'b0;
            ramp_rst <= 1'b1;
            ped_en <= 1'b0;
            test_en <= 1'b0;
            busy <= 1'b0;
            done <= 1'b0;
            count_a <= '0;
            count_b <= '0;
            code <= '0;
            clip_low <= 1'b0;
            clip_high <= 1'b0;
        end else begin
            done <= 1'b0;

            case (state)
                IDLE: begin
                    test_en <= test_mode;
                    if (start) begin
                        state <= PREPARE;
                        step <= '0;
                        busy <= 1'b1;
                        second_half <= 1'b0;
                        swap <= 1'b0;
                        ramp_rst <= 1'b1;
                    end
                end

                PREPARE: begin
                    step <= step + 6'd1;
                    if (step == 6'(PED_ON - 1)) ped_en <= 1'b1;
                    if (step == 6'(RESET_OFF - 1)) ramp_rst <= 1'b0;
                    if (step == 6'(PED_OFF - 1)) ped_en <= 1'b0;
                    if (step == 6'(RELEASE - 1)) begin
                        state <= COUNT;
                        count <= '0;
                        counting <= 1'b1;
                    end
                end

                COUNT: begin
                    if (!half_end) begin
                        count <= count + 11'd1;
                    end else if (!second_half) begin
                        first_count <= count;
                        first_low <= end_low;
                        first_high <= end_high;
                        counting <= 1'b0;
                        second_half <= 1'b1;
                        swap <= 1'b1;
                        ramp_rst <= 1'b1;
                        step <= '0;
                        state <= PREPARE;
                    end else begin
                        count_a <= first_count;
                        count_b <= count;
                        code <= at_zero ? 11'd0 : average - zero;
                        clip_low <= first_low | end_low | at_zero;
                        clip_high <= first_high | end_high;
                        counting <= 1'b0;
                        second_half <= 1'b0;
                        swap <= 1'b0;
                        ramp_rst <= 1'b1;
                        busy <= 1'b0;
                        done <= 1'b1;
                        state <= IDLE;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // Slope trim
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) trim <= 6'(TRIM_DEFAULT);
        else if (state == IDLE) trim <= trim_code;
    end

    // The second half releases the ramp on the falling edge, half a clock after
    // the rising edge that clears the counter.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) release_late <= 1'b0;
        else release_late <= counting & second_half;
    end

    assign ramp_en = second_half ? release_late : counting;

endmodule
