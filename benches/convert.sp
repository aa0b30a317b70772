* convert: one test-mode conversion of 0.5 V, controller in d_cosim

.include $ROOT/spice/ramp_adc.spice
.include $ROOT/benches/adc_harness.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vvin vin_src 0 0.5

vtest_mode test_mode 0 {vdig}
vstart start 0 pwl(0 0 2.01u 0 2.011u {vdig} 2.21u {vdig} 2.211u 0)

xharness vdda vddd vin_src start test_mode
+ busy done count_a count_b code clip_low clip_high adc_harness

.control
set num_threads=1
save done count_a count_b code clip_low clip_high
tran 10n 16u

meas tran t_done when v(done)=0.5 rise=1 from=2u to=16u
let read_time = t_done + 150n
meas tran count_a_0v5 find v(count_a) at=$&read_time
meas tran count_b_0v5 find v(count_b) at=$&read_time
meas tran code_0v5 find v(code) at=$&read_time
meas tran clip_low_0v5 find v(clip_low) at=$&read_time
meas tran clip_high_0v5 find v(clip_high) at=$&read_time
.endc

.end
