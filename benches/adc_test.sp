* adc_test: four test-mode conversions at 0, 0.2, 0.5 and 0.8 V, controller in d_cosim

.include $ROOT/spice/ramp_adc.spice
.include $ROOT/benches/adc_harness.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* VIN steps while the controller is idle
vvin vin_src 0 pwl(0 0 8u 0 8.1u 0.2 18u 0.2 18.1u 0.5 32u 0.5 32.1u 0.8)

* test mode and one start for each input
vtest_mode test_mode 0 {vdig}
vstart start 0 pwl(0 0
+ 2.01u 0 2.011u {vdig} 2.21u {vdig} 2.211u 0
+ 9.01u 0 9.011u {vdig} 9.21u {vdig} 9.211u 0
+ 19.01u 0 19.011u {vdig} 19.21u {vdig} 19.211u 0
+ 33.01u 0 33.011u {vdig} 33.21u {vdig} 33.211u 0)

xharness vdda vddd vin_src start test_mode
+ busy done count_a count_b code clip_low clip_high adc_harness

.control
set num_threads=1
save done count_a count_b code clip_low clip_high
tran 10n 51u

* Each conversion must end inside its own slot, before the next start.
meas tran t_done_0v0 when v(done)=0.5 rise=1 from=2u to=9u
meas tran t_done_0v2 when v(done)=0.5 rise=1 from=9u to=19u
meas tran t_done_0v5 when v(done)=0.5 rise=1 from=19u to=33u
meas tran t_done_0v8 when v(done)=0.5 rise=1 from=33u to=51u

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
