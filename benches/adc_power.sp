* adc_power converter: supply power over one normal-mode conversion at 0.6 V, controller in d_cosim

.include $ROOT/spice/ramp_adc.spice
.include $ROOT/benches/adc_harness.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vvin vin_src 0 0.6

* normal mode and one start
vtest_mode test_mode 0 0
vstart start 0 pwl(0 0 2.01u 0 2.011u {vdig} 2.21u {vdig} 2.211u 0)

xharness vdda vddd vin_src start test_mode
+ busy done count_a count_b code_out clip_low clip_high adc_harness

.control
set num_threads=1
save vdda vddd busy done code_out count_a count_b vdda#branch vddd#branch
tran 10n 68u

meas tran t_busy when v(busy)=0.5 rise=1 from=2u to=3u
meas tran t_done when v(done)=0.5 rise=1 from=3u to=68u
meas tran i_vdda avg i(vdda) from=$&t_busy to=$&t_done
meas tran i_vddd avg i(vddd) from=$&t_busy to=$&t_done
let read_time = t_done + 150n
meas tran code find v(code_out) at=$&read_time
meas tran count_a_end find v(count_a) at=$&read_time
meas tran count_b_end find v(count_b) at=$&read_time

* Each half counts for its count plus the clock that ends it
let conversion_clocks = (t_done - t_busy) / 50n
let counting_clocks = count_a_end + count_b_end + 2

let vdda_power = -i_vdda * v(vdda)[0] * 1e3
let vddd_power = -i_vddd * v(vddd)[0] * 1e3
echo "vdda_mw = $&vdda_power"
echo "vddd_mw = $&vddd_power"
echo "conversion_clocks = $&conversion_clocks"
echo "counting_clocks = $&counting_clocks"
.endc

.end
