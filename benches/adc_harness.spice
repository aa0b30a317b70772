* Whole-converter harness: ramp_adc on transistors, adc_ctrl in d_cosim

.subckt adc_harness vdda vddd vin_src start test_mode
+ busy done count_a count_b code clip_low clip_high params: trim_code=24

* 1.2 V reference, 20 MHz clock with 1 ns edges, reset released at 1 us
vvref vref_src 0 1.2
vclk clk 0 pulse(0 {vdig} 0 1n 1n 24n 50n)
vrst_n rst_n 0 pwl(0 0 1u 0 1.001u {vdig})

* VIN and VREF through 1 kOhm
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1

* Slope trim code as static levels, bit k of the parameter
vtrim_code5 trim_code5 0 {vdig * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vtrim_code4 trim_code4 0 {vdig * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim_code3 trim_code3 0 {vdig * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim_code2 trim_code2 0 {vdig * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim_code1 trim_code1 0 {vdig * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim_code0 trim_code0 0 {vdig * (floor(trim_code) - 2 * floor(trim_code / 2))}

xadc vdda 0 vddd 0 vin vref swap ramp_rst ped_en ramp_en test trim5 trim4 trim3 trim2 trim1 trim0 comp ramp_adc

* COMP into a kit buffer, the load of the synchroniser's first flop
xcomp_load comp_buf comp vddd 0 sg13g2_buf_1

* Controller
ainputs [clk rst_n start test_mode comp_buf trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0]
+ [clk_d rst_n_d start_d test_mode_d comp_d trim_code_d5 trim_code_d4 trim_code_d3 trim_code_d2 trim_code_d1 trim_code_d0] to_logic
.model to_logic adc_bridge in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p

actrl [clk_d rst_n_d start_d test_mode_d comp_d trim_code_d5 trim_code_d4 trim_code_d3 trim_code_d2 trim_code_d1 trim_code_d0]
+ [swap_d ramp_rst_n_d ped_en_d ramp_en_d test_en_d busy_d done_d clip_low_d clip_high_d
+ code_d10 code_d9 code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ trim_d5 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0
+ count_a_d10 count_a_d9 count_a_d8 count_a_d7 count_a_d6 count_a_d5 count_a_d4 count_a_d3 count_a_d2 count_a_d1 count_a_d0
+ count_b_d10 count_b_d9 count_b_d8 count_b_d7 count_b_d6 count_b_d5 count_b_d4 count_b_d3 count_b_d2 count_b_d1 count_b_d0] adc_ctrl_cosim
* The delay stands for a flip-flop's clock-to-output time.
.model adc_ctrl_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/adc_ctrl_cosim.vvp"] delay=300p

* Controls at VDDD level through kit buffers
* ramp_rst arrives inverted from the controller, so its bridge inverts it back.
acontrols [swap_d ped_en_d ramp_en_d test_en_d] [swap_in ped_en_in ramp_en_in test_in] to_vddd
.model to_vddd dac_bridge out_low=0 out_high={vdig} t_rise=100p t_fall=100p
areset [ramp_rst_n_d] [ramp_rst_in] to_vddd_inverted
.model to_vddd_inverted dac_bridge out_low={vdig} out_high=0 t_rise=100p t_fall=100p
xbuf_swap swap swap_in vddd 0 sg13g2_buf_1
xbuf_ramp_rst ramp_rst ramp_rst_in vddd 0 sg13g2_buf_1
xbuf_ped_en ped_en ped_en_in vddd 0 sg13g2_buf_1
xbuf_ramp_en ramp_en ramp_en_in vddd 0 sg13g2_buf_1
xbuf_test test test_in vddd 0 sg13g2_buf_1

* Slope trim, static once the controller is out of reset
atrim [trim_d5 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0] [trim_in5 trim_in4 trim_in3 trim_in2 trim_in1 trim_in0] to_vddd
xbuf_trim5 trim5 trim_in5 vddd 0 sg13g2_buf_1
xbuf_trim4 trim4 trim_in4 vddd 0 sg13g2_buf_1
xbuf_trim3 trim3 trim_in3 vddd 0 sg13g2_buf_1
xbuf_trim2 trim2 trim_in2 vddd 0 sg13g2_buf_1
xbuf_trim1 trim1 trim_in1 vddd 0 sg13g2_buf_1
xbuf_trim0 trim0 trim_in0 vddd 0 sg13g2_buf_1

* Results, for observation only: bits at 0 and 1 V weighted into numbers
aresults [busy_d done_d clip_low_d clip_high_d
+ code_d10 code_d9 code_d8 code_d7 code_d6 code_d5 code_d4 code_d3 code_d2 code_d1 code_d0
+ count_a_d10 count_a_d9 count_a_d8 count_a_d7 count_a_d6 count_a_d5 count_a_d4 count_a_d3 count_a_d2 count_a_d1 count_a_d0
+ count_b_d10 count_b_d9 count_b_d8 count_b_d7 count_b_d6 count_b_d5 count_b_d4 count_b_d3 count_b_d2 count_b_d1 count_b_d0]
+ [busy done clip_low clip_high
+ code_bit10 code_bit9 code_bit8 code_bit7 code_bit6 code_bit5 code_bit4 code_bit3 code_bit2 code_bit1 code_bit0
+ count_a_bit10 count_a_bit9 count_a_bit8 count_a_bit7 count_a_bit6 count_a_bit5 count_a_bit4 count_a_bit3 count_a_bit2 count_a_bit1 count_a_bit0
+ count_b_bit10 count_b_bit9 count_b_bit8 count_b_bit7 count_b_bit6 count_b_bit5 count_b_bit4 count_b_bit3 count_b_bit2 count_b_bit1 count_b_bit0] to_unit
.model to_unit dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
bcode code 0 v = v(code_bit0) + 2*v(code_bit1) + 4*v(code_bit2) + 8*v(code_bit3) + 16*v(code_bit4) + 32*v(code_bit5)
+ + 64*v(code_bit6) + 128*v(code_bit7) + 256*v(code_bit8) + 512*v(code_bit9) + 1024*v(code_bit10)
bcount_a count_a 0 v = v(count_a_bit0) + 2*v(count_a_bit1) + 4*v(count_a_bit2) + 8*v(count_a_bit3) + 16*v(count_a_bit4) + 32*v(count_a_bit5)
+ + 64*v(count_a_bit6) + 128*v(count_a_bit7) + 256*v(count_a_bit8) + 512*v(count_a_bit9) + 1024*v(count_a_bit10)
bcount_b count_b 0 v = v(count_b_bit0) + 2*v(count_b_bit1) + 4*v(count_b_bit2) + 8*v(count_b_bit3) + 16*v(count_b_bit4) + 32*v(count_b_bit5)
+ + 64*v(count_b_bit6) + 128*v(count_b_bit7) + 256*v(count_b_bit8) + 512*v(count_b_bit9) + 1024*v(count_b_bit10)

.ends
