* trim_measure: test-mode conversions of 0.2 V and 0.8 V, the tester's slope reading before trim

.include $ROOT/spice/ramp_adc.spice
.include $ROOT/benches/adc_harness.spice

.param trim_code = 24

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* VIN steps while the controller is idle
vvin vin_src 0 pwl(0 0.2 11u 0.2 11.1u 0.8)

* test mode and one start for each input
vtest_mode test_mode 0 {vdig}
vstart start 0 pwl(0 0
+ 2.01u 0 2.011u {vdig} 2.21u {vdig} 2.211u 0
+ 12.01u 0 12.011u {vdig} 12.21u {vdig} 12.211u 0)

xharness vdda vddd vin_src start test_mode
+ busy done count_a count_b code clip_low clip_high adc_harness trim_code={trim_code}

.control
set num_threads=1
save done count_a count_b code clip_low clip_high
* A clipped test-mode conversion takes 466 clocks, 23.3 us.
tran 10n 36u

meas tran t_done_0v2 when v(done)=0.5 rise=1 from=2u to=12u
meas tran t_done_0v8 when v(done)=0.5 rise=1 from=12u to=36u

let read_0v2 = t_done_0v2 + 150n
let read_0v8 = t_done_0v8 + 150n
meas tran count_a_0v2 find v(count_a) at=$&read_0v2
meas tran count_b_0v2 find v(count_b) at=$&read_0v2
meas tran code_0v2 find v(code) at=$&read_0v2
meas tran clip_low_0v2 find v(clip_low) at=$&read_0v2
meas tran clip_high_0v2 find v(clip_high) at=$&read_0v2
meas tran count_a_0v8 find v(count_a) at=$&read_0v8
meas tran count_b_0v8 find v(count_b) at=$&read_0v8
meas tran code_0v8 find v(code) at=$&read_0v8
meas tran clip_low_0v8 find v(clip_low) at=$&read_0v8
meas tran clip_high_0v8 find v(clip_high) at=$&read_0v8
.endc

.end
