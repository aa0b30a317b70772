* adc_normal: normal-mode conversions of 0 V and 1.2 V at one trim code, controller in d_cosim

.include $ROOT/spice/ramp_adc.spice
.include $ROOT/benches/adc_harness.spice

.param trim_code = 24
.param t_stop = 171u
.csparam t_stop = {t_stop}

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* VIN steps to full scale while the controller is idle
vvin vin_src 0 pwl(0 0 11u 0 11.1u 1.2)

* normal mode, one start for each input
vtest_mode test_mode 0 0
vstart start 0 pwl(0 0
+ 2.01u 0 2.011u {vdig} 2.21u {vdig} 2.211u 0
+ 12.01u 0 12.011u {vdig} 12.21u {vdig} 12.211u 0)

xharness vdda vddd vin_src start test_mode
+ busy done count_a count_b code clip_low clip_high adc_harness trim_code={trim_code}

.control
set num_threads=1
save done count_a count_b code clip_low clip_high
* A clipped 1.2 V conversion ends by 170.2 us, so the default run always sees
* its done. The trim search ends the run earlier, from the counts it expects.
tran 10n $&t_stop

meas tran t_done_0v0 when v(done)=0.5 rise=1 from=2u to=12u
meas tran t_done_1v2 when v(done)=0.5 rise=1 from=12u to=$&t_stop

let read_0v0 = t_done_0v0 + 150n
let read_1v2 = t_done_1v2 + 150n
meas tran count_a_0v0 find v(count_a) at=$&read_0v0
meas tran count_b_0v0 find v(count_b) at=$&read_0v0
meas tran code_0v0 find v(code) at=$&read_0v0
meas tran clip_low_0v0 find v(clip_low) at=$&read_0v0
meas tran clip_high_0v0 find v(clip_high) at=$&read_0v0
meas tran count_a_1v2 find v(count_a) at=$&read_1v2
meas tran count_b_1v2 find v(count_b) at=$&read_1v2
meas tran code_1v2 find v(code) at=$&read_1v2
meas tran clip_low_1v2 find v(clip_low) at=$&read_1v2
meas tran clip_high_1v2 find v(clip_high) at=$&read_1v2

* Counts from 0 to 1.2 V, the normal-mode full scale in clocks. Pedestal,
* synchroniser latency and comparator lag add to both sums and drop out.
let full_scale = (count_a_1v2 + count_b_1v2 - count_a_0v0 - count_b_0v0) / 2
echo "fs_counts = $&full_scale"
.endc

.end
