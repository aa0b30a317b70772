* adc_test: four test-mode conversions at 0, 0.2, 0.5 and 0.8 V, controller in d_cosim

.include $ROOT/spice/ramp_adc.spice
.include $ROOT/benches/adc_harness.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* VIN steps while the controller is idle
vvin vin_src 0 pwl(0 0 16u 0 16.1u 0.2 26u 0.2 26.1u 0.5 40u 0.5 40.1u 0.8)

* test mode and one start for each input
vtest_mode test_mode 0 {vdig}
vstart start 0 pwl(0 0
+ 10.01u 0 10.011u {vdig} 10.21u {vdig} 10.211u 0
+ 17.01u 0 17.011u {vdig} 17.21u {vdig} 17.211u 0
+ 27.01u 0 27.011u {vdig} 27.21u {vdig} 27.211u 0
+ 41.01u 0 41.011u {vdig} 41.21u {vdig} 41.211u 0)

xharness vdda vddd vin_src start test_mode
+ busy done count_a count_b code clip_low clip_high adc_harness

.control
set num_threads=1
save done count_a count_b code clip_low clip_high
tran 10n 59u

* Each conversion must end inside its own slot, before the next start.
meas tran t_done_0v0 when v(done)=0.5 rise=1 from=10u to=17u
meas tran t_done_0v2 when v(done)=0.5 rise=1 from=17u to=27u
meas tran t_done_0v5 when v(done)=0.5 rise=1 from=27u to=41u
meas tran t_done_0v8 when v(done)=0.5 rise=1 from=41u to=59u

* Results are read 150 ns after done, while the controller holds them
let read_0v0 = t_done_0v0 + 150n
let read_0v2 = t_done_0v2 + 150n
let read_0v5 = t_done_0v5 + 150n
let read_0v8 = t_done_0v8 + 150n
meas tran count_a_0v0 find v(count_a) at=$&read_0v0
meas tran count_b_0v0 find v(count_b) at=$&read_0v0
meas tran clip_low_0v0 find v(clip_low) at=$&read_0v0
meas tran clip_high_0v0 find v(clip_high) at=$&read_0v0
meas tran count_a_0v2 find v(count_a) at=$&read_0v2
meas tran count_b_0v2 find v(count_b) at=$&read_0v2
meas tran count_a_0v5 find v(count_a) at=$&read_0v5
meas tran count_b_0v5 find v(count_b) at=$&read_0v5
meas tran code_0v5 find v(code) at=$&read_0v5
meas tran count_a_0v8 find v(count_a) at=$&read_0v8
meas tran count_b_0v8 find v(count_b) at=$&read_0v8

let sum_0v2 = count_a_0v2 + count_b_0v2
let sum_0v5 = count_a_0v5 + count_b_0v5
let sum_0v8 = count_a_0v8 + count_b_0v8
let ratio = (sum_0v8 - sum_0v2) / (sum_0v5 - sum_0v2)
echo "ratio = $&ratio"
.endc

.end
