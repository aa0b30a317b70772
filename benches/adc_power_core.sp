* adc_power core segment: synthesised adc_ctrl on sg13g2_stdcell transistors
* The bench adds, in segment.spice, the inputs of one stretch of a conversion, the state of
* every flop at its start, the run length and the measures.

.include core.spice
.include segment.spice

* The core is some 4500 transistors, so KLU solves the matrix and reltol is eased to 1e-3.
* Over six counting clocks at tt this read the core's supply charge 0.9% below a run at 1e-4,
* in 123 s against 221 s (design notes, "Tolerance of the core runs").
.option klu reltol=1e-3

vcore vcore 0 {vdig}
vload vload 0 {vdig}

* Inputs through kit buffers on the core supply, so the charge into the core's pins is counted.
* The clock buffer stands for the last stage of a clock tree.
xdrive_clk clk clk_src vcore 0 sg13g2_buf_8
xdrive_rst rst_n rst_n_src vcore 0 sg13g2_buf_1
xdrive_start start start_src vcore 0 sg13g2_buf_1
xdrive_test test_mode test_mode_src vcore 0 sg13g2_buf_1
xdrive_comp comp comp_src vcore 0 sg13g2_buf_1
xdrive_trim_code_5 trim_code_5 trim_code_5_src vcore 0 sg13g2_buf_1
xdrive_trim_code_4 trim_code_4 trim_code_4_src vcore 0 sg13g2_buf_1
xdrive_trim_code_3 trim_code_3 trim_code_3_src vcore 0 sg13g2_buf_1
xdrive_trim_code_2 trim_code_2 trim_code_2_src vcore 0 sg13g2_buf_1
xdrive_trim_code_1 trim_code_1 trim_code_1_src vcore 0 sg13g2_buf_1
xdrive_trim_code_0 trim_code_0 trim_code_0_src vcore 0 sg13g2_buf_1

xcore clk rst_n start test_mode comp trim_code_5 trim_code_4 trim_code_3 trim_code_2 trim_code_1 trim_code_0
+ swap ramp_rst ped_en ramp_en test_en busy done
+ count_a_10 count_a_9 count_a_8 count_a_7 count_a_6 count_a_5 count_a_4 count_a_3 count_a_2 count_a_1 count_a_0
+ count_b_10 count_b_9 count_b_8 count_b_7 count_b_6 count_b_5 count_b_4 count_b_3 count_b_2 count_b_1 count_b_0
+ code_10 code_9 code_8 code_7 code_6 code_5 code_4 code_3 code_2 code_1 code_0
+ clip_low clip_high trim_5 trim_4 trim_3 trim_2 trim_1 trim_0
+ code_fine_11 code_fine_10 code_fine_9 code_fine_8 code_fine_7 code_fine_6 code_fine_5 code_fine_4 code_fine_3 code_fine_2 code_fine_1 code_fine_0 vcore 0 adc_ctrl_core

* Every output drives one kit buffer input, the buffers on their own supply
xload_swap load_swap swap vload 0 sg13g2_buf_1
xload_ramp_rst load_ramp_rst ramp_rst vload 0 sg13g2_buf_1
xload_ped_en load_ped_en ped_en vload 0 sg13g2_buf_1
xload_ramp_en load_ramp_en ramp_en vload 0 sg13g2_buf_1
xload_test_en load_test_en test_en vload 0 sg13g2_buf_1
xload_busy load_busy busy vload 0 sg13g2_buf_1
xload_done load_done done vload 0 sg13g2_buf_1
xload_clip_low load_clip_low clip_low vload 0 sg13g2_buf_1
xload_clip_high load_clip_high clip_high vload 0 sg13g2_buf_1
xload_count_a_10 load_count_a_10 count_a_10 vload 0 sg13g2_buf_1
xload_count_a_9 load_count_a_9 count_a_9 vload 0 sg13g2_buf_1
xload_count_a_8 load_count_a_8 count_a_8 vload 0 sg13g2_buf_1
xload_count_a_7 load_count_a_7 count_a_7 vload 0 sg13g2_buf_1
xload_count_a_6 load_count_a_6 count_a_6 vload 0 sg13g2_buf_1
xload_count_a_5 load_count_a_5 count_a_5 vload 0 sg13g2_buf_1
xload_count_a_4 load_count_a_4 count_a_4 vload 0 sg13g2_buf_1
xload_count_a_3 load_count_a_3 count_a_3 vload 0 sg13g2_buf_1
xload_count_a_2 load_count_a_2 count_a_2 vload 0 sg13g2_buf_1
xload_count_a_1 load_count_a_1 count_a_1 vload 0 sg13g2_buf_1
xload_count_a_0 load_count_a_0 count_a_0 vload 0 sg13g2_buf_1
xload_count_b_10 load_count_b_10 count_b_10 vload 0 sg13g2_buf_1
xload_count_b_9 load_count_b_9 count_b_9 vload 0 sg13g2_buf_1
xload_count_b_8 load_count_b_8 count_b_8 vload 0 sg13g2_buf_1
xload_count_b_7 load_count_b_7 count_b_7 vload 0 sg13g2_buf_1
xload_count_b_6 load_count_b_6 count_b_6 vload 0 sg13g2_buf_1
xload_count_b_5 load_count_b_5 count_b_5 vload 0 sg13g2_buf_1
xload_count_b_4 load_count_b_4 count_b_4 vload 0 sg13g2_buf_1
xload_count_b_3 load_count_b_3 count_b_3 vload 0 sg13g2_buf_1
xload_count_b_2 load_count_b_2 count_b_2 vload 0 sg13g2_buf_1
xload_count_b_1 load_count_b_1 count_b_1 vload 0 sg13g2_buf_1
xload_count_b_0 load_count_b_0 count_b_0 vload 0 sg13g2_buf_1
xload_code_10 load_code_10 code_10 vload 0 sg13g2_buf_1
xload_code_9 load_code_9 code_9 vload 0 sg13g2_buf_1
xload_code_8 load_code_8 code_8 vload 0 sg13g2_buf_1
xload_code_7 load_code_7 code_7 vload 0 sg13g2_buf_1
xload_code_6 load_code_6 code_6 vload 0 sg13g2_buf_1
xload_code_5 load_code_5 code_5 vload 0 sg13g2_buf_1
xload_code_4 load_code_4 code_4 vload 0 sg13g2_buf_1
xload_code_3 load_code_3 code_3 vload 0 sg13g2_buf_1
xload_code_2 load_code_2 code_2 vload 0 sg13g2_buf_1
xload_code_1 load_code_1 code_1 vload 0 sg13g2_buf_1
xload_code_0 load_code_0 code_0 vload 0 sg13g2_buf_1
xload_trim_5 load_trim_5 trim_5 vload 0 sg13g2_buf_1
xload_trim_4 load_trim_4 trim_4 vload 0 sg13g2_buf_1
xload_trim_3 load_trim_3 trim_3 vload 0 sg13g2_buf_1
xload_trim_2 load_trim_2 trim_2 vload 0 sg13g2_buf_1
xload_trim_1 load_trim_1 trim_1 vload 0 sg13g2_buf_1
xload_trim_0 load_trim_0 trim_0 vload 0 sg13g2_buf_1
xload_code_fine_11 load_code_fine_11 code_fine_11 vload 0 sg13g2_buf_1
xload_code_fine_10 load_code_fine_10 code_fine_10 vload 0 sg13g2_buf_1
xload_code_fine_9 load_code_fine_9 code_fine_9 vload 0 sg13g2_buf_1
xload_code_fine_8 load_code_fine_8 code_fine_8 vload 0 sg13g2_buf_1
xload_code_fine_7 load_code_fine_7 code_fine_7 vload 0 sg13g2_buf_1
xload_code_fine_6 load_code_fine_6 code_fine_6 vload 0 sg13g2_buf_1
xload_code_fine_5 load_code_fine_5 code_fine_5 vload 0 sg13g2_buf_1
xload_code_fine_4 load_code_fine_4 code_fine_4 vload 0 sg13g2_buf_1
xload_code_fine_3 load_code_fine_3 code_fine_3 vload 0 sg13g2_buf_1
xload_code_fine_2 load_code_fine_2 code_fine_2 vload 0 sg13g2_buf_1
xload_code_fine_1 load_code_fine_1 code_fine_1 vload 0 sg13g2_buf_1
xload_code_fine_0 load_code_fine_0 code_fine_0 vload 0 sg13g2_buf_1

.end
