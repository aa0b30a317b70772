* source_impedance: one input converted through 1 kOhm and through 300 kOhm, normal mode, controller in d_cosim

.include $ROOT/spice/ramp_adc.spice
.include $ROOT/benches/adc_harness.spice

.param vin_level = 0.3
.param source_length = 1165u

* A 0.3 V conversion ends 31.9 us after its start at tt. The slots are sized
* for tt alone, and at a slower corner the measure of done fails.
.param t_second = 35u
.param t_stop = 68u
.csparam t_second = {t_second}
.csparam t_stop = {t_stop}

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* The harness has its own 1 kOhm rppd in series with vin_src, so the source
* adds 299 kOhm of rppd ahead of it. An ideal switch shorts that resistor for
* the first conversion and opens while the controller is idle before the second.
vvin vin_hold 0 {vin_level}
xrsource vin_hold vin_src 0 rppd w=1u l={source_length} b=0 m=1
sbypass vin_hold vin_src bypass 0 bypass_switch
vbypass bypass 0 pwl(0 1 {t_second - 0.5u} 1 {t_second - 0.499u} 0)
.model bypass_switch sw vt=0.5 vh=0 ron=1m roff=1e12

* Replica of the whole source path, to read its resistance at the corner
vprobe probe 0 1
xrprobe_source probe probe_mid 0 rppd w=1u l={source_length} b=0 m=1
xrprobe_fixed probe_mid 0 0 rppd w=1u l=3.6u b=0 m=1

vtest_mode test_mode 0 0
vstart start 0 pwl(0 0 2.01u 0 2.011u {vdig} 2.21u {vdig} 2.211u 0
+ {t_second + 0.01u} 0 {t_second + 0.011u} {vdig} {t_second + 0.21u} {vdig} {t_second + 0.211u} 0)

xharness vdda vddd vin_src start test_mode
+ busy done count_a count_b code clip_low clip_high adc_harness

.control
set num_threads=1
save vddd done count_a count_b code xharness.comp xharness.ramp_en i(vprobe)
tran 10n $&t_stop
let half_level = v(vddd)[0] / 2
set half = $&half_level

* Counts and codes, read 150 ns after done. Each conversion must end before
* the next one starts.
meas tran t_done_1k when v(done)=0.5 rise=1 from=2u to=$&t_second
meas tran t_done_300k when v(done)=0.5 rise=1 from=$&t_second to=$&t_stop
let read_1k = t_done_1k + 150n
let read_300k = t_done_300k + 150n
meas tran count_a_1k find v(count_a) at=$&read_1k
meas tran count_b_1k find v(count_b) at=$&read_1k
meas tran code_1k find v(code) at=$&read_1k
meas tran count_a_300k find v(count_a) at=$&read_300k
meas tran count_b_300k find v(count_b) at=$&read_300k
meas tran code_300k find v(code) at=$&read_300k
let code_shift = code_300k - code_1k
echo "code_shift = $&code_shift"

* Shift of the mean release-to-trip time in clocks, which resolves what the
* codes round away
meas tran release_a_1k when v(xharness.ramp_en)=$half rise=1 from=2u to=$&t_second
meas tran release_b_1k when v(xharness.ramp_en)=$half rise=2 from=2u to=$&t_second
meas tran release_a_300k when v(xharness.ramp_en)=$half rise=1 from=$&t_second to=$&t_stop
meas tran release_b_300k when v(xharness.ramp_en)=$half rise=2 from=$&t_second to=$&t_stop
meas tran trip_a_1k when v(xharness.comp)=$half rise=1 from=$&release_a_1k to=$&t_second
meas tran trip_b_1k when v(xharness.comp)=$half fall=1 from=$&release_b_1k to=$&t_second
meas tran trip_a_300k when v(xharness.comp)=$half rise=1 from=$&release_a_300k to=$&t_stop
meas tran trip_b_300k when v(xharness.comp)=$half fall=1 from=$&release_b_300k to=$&t_stop
let time_1k = ((trip_a_1k - release_a_1k) + (trip_b_1k - release_b_1k)) / 2
let time_300k = ((trip_a_300k - release_a_300k) + (trip_b_300k - release_b_300k)) / 2
let trip_shift_lsb = (time_300k - time_1k) / 50n
echo "trip_shift_lsb = $&trip_shift_lsb"

meas tran probe_current find i(vprobe) at=1u
let source_kohm = -1 / probe_current / 1e3
echo "source_kohm = $&source_kohm"
.endc

.end
