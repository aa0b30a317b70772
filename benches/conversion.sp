* conversion: one conversion of a held input at one trim code, controller in d_cosim

.include $ROOT/spice/ramp_adc.spice
.include $ROOT/benches/adc_harness.spice

.param vin_level = 1.2
.param test = 0
.param trim_code = 24
.param t_stop = 161u
.csparam t_stop = {t_stop}

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vvin vin_src 0 {vin_level}
vtest_mode test_mode 0 {test * vdig}
vstart start 0 pwl(0 0 2.01u 0 2.011u {vdig} 2.21u {vdig} 2.211u 0)

xharness vdda vddd vin_src start test_mode
+ busy done count_a count_b code clip_low clip_high adc_harness trim_code={trim_code}

.control
set num_threads=1
save done count_a count_b code clip_low clip_high

* A clipped normal-mode conversion ends by 160.2 us and a clipped test-mode one
* by 25.3 us. The trim search ends each run from the counts it expects.
tran 10n $&t_stop

* Results are read 150 ns after done, while the controller holds them
meas tran t_done when v(done)=0.5 rise=1 from=2u to=$&t_stop
let read = t_done + 150n
meas tran count_a find v(count_a) at=$&read
meas tran count_b find v(count_b) at=$&read
meas tran code find v(code) at=$&read
meas tran clip_low find v(clip_low) at=$&read
meas tran clip_high find v(clip_high) at=$&read
.endc

.end
