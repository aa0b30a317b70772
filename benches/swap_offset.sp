* swap_offset: comparator offset and lag in both swap states, slow, normal and test slopes

.param vin_level = 0.6
.param slope_slow = 0.5e3
.param slope_normal = 22.7e3
.param slope_test = 187.5e3

* Each slow ramp runs from 6 mV below to 4 mV above its own state's static trip,
* which the control block writes into trip_a and trip_b before the transient.
* Normal and test ramps start 100 mV below VIN, so the comparator leaves
* saturation as in a conversion, and end 50 mV above.
.param trip_a = {vin_level}
.param trip_b = {vin_level}
.param below_slow = 0.006
.param above_slow = 0.004
.param low_fast = {vin_level - 0.1}
.param high_fast = {vin_level + 0.05}
.param time_slow = {(below_slow + above_slow) / slope_slow}
.param time_normal = {0.15 / slope_normal}
.param time_test = {0.15 / slope_test}

* Timeline of the six ramps, each held 2 us low and 1 us high
.param t_slow_a = 2u
.param t_slow_b = {t_slow_a + time_slow + 4u}
.param t_normal_a = {t_slow_b + time_slow + 4u}
.param t_normal_b = {t_normal_a + time_normal + 4u}
.param t_test_a = {t_normal_b + time_normal + 4u}
.param t_test_b = {t_test_a + time_test + 4u}
.param t_end = {t_test_b + time_test + 1u}
.csparam vin_level = {vin_level}
.csparam slope_slow = {slope_slow}
.csparam slope_normal = {slope_normal}
.csparam slope_test = {slope_test}
.csparam t_slow_a = {t_slow_a}
.csparam t_slow_b = {t_slow_b}
.csparam t_normal_a = {t_normal_a}
.csparam t_normal_b = {t_normal_b}
.csparam t_test_a = {t_test_a}
.csparam t_test_b = {t_test_b}
.csparam t_end = {t_end}

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vssd vssd 0 0

* VIN through 1 kOhm
vvin vin_src 0 {vin_level}
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1

* RAMP is the top plate of the 20 pF ramp capacitor, so we drive a 20 pF
* cap_cmim from a PWL source through 1 kOhm. The comparator then kicks back into
* 20 pF as in use, and the RC lag does not matter because trips are read on the
* node itself.
vramp ramp_src 0 dc {vin_level} pwl(
+ 0 {trip_a - below_slow} {t_slow_a} {trip_a - below_slow} {t_slow_a + time_slow} {trip_a + above_slow}
+ {t_slow_a + time_slow + 1u} {trip_a + above_slow} {t_slow_a + time_slow + 2u} {trip_b - below_slow}
+ {t_slow_b} {trip_b - below_slow} {t_slow_b + time_slow} {trip_b + above_slow}
+ {t_slow_b + time_slow + 1u} {trip_b + above_slow} {t_slow_b + time_slow + 2u} {low_fast}
+ {t_normal_a} {low_fast} {t_normal_a + time_normal} {high_fast}
+ {t_normal_a + time_normal + 1u} {high_fast} {t_normal_a + time_normal + 2u} {low_fast}
+ {t_normal_b} {low_fast} {t_normal_b + time_normal} {high_fast}
+ {t_normal_b + time_normal + 1u} {high_fast} {t_normal_b + time_normal + 2u} {low_fast}
+ {t_test_a} {low_fast} {t_test_a + time_test} {high_fast}
+ {t_test_a + time_test + 1u} {high_fast} {t_test_a + time_test + 2u} {low_fast}
+ {t_test_b} {low_fast} {t_test_b + time_test} {high_fast})
xrramp ramp_src ramp 0 rppd w=1u l=3.6u b=0 m=1
xcramp ramp 0 cap_cmim w=115.5u l=115.5u m=1

* SWAP from a kit buffer at VDDD, 1 ns edges. It changes while RAMP falls
* between ramps and is high in the B phases.
vswap swap_src 0 dc 0 pwl(0 0
+ {t_slow_a + time_slow + 1.5u} 0 {t_slow_a + time_slow + 1.501u} {vdig}
+ {t_slow_b + time_slow + 1.5u} {vdig} {t_slow_b + time_slow + 1.501u} 0
+ {t_normal_a + time_normal + 1.5u} 0 {t_normal_a + time_normal + 1.501u} {vdig}
+ {t_normal_b + time_normal + 1.5u} {vdig} {t_normal_b + time_normal + 1.501u} 0
+ {t_test_a + time_test + 1.5u} 0 {t_test_a + time_test + 1.501u} {vdig})
xswapbuf swap swap_src vddd vssd sg13g2_buf_1
xls swap sw sw_b vdda vddd 0 level_shifter

xswap ramp vin inp inn sw sw_b vdda 0 swap_network
xcmp inp inn comp ibias vdda 0 vddd vssd comparator

* synchroniser input load
xsync comp_buf comp vddd vssd sg13g2_buf_1

* The comparator's bias is a copy of the ramp reference current, so the
* reference path runs here with its ramp units on the dump.
vvref vref_src 0 1.2
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1
xbias vdda 0 ib_opa ib_cas bias_gen
xopamp vref x gate ib_opa vdda 0 vi_opamp
xsource gate x 0 vped ib_cas 0 vdda 0 vdda vdda 0 ibias ramp_source

.control
set num_threads=1

* Levels kept as shell variables, since each analysis opens a new plot
op
let half_level = v(vddd) / 2
let sweep_low = vin_level - 0.03
let sweep_high = vin_level + 0.03
set half = $&half_level
set vdig_level = $&v(vddd)
set sweep_low = $&sweep_low
set sweep_high = $&sweep_high

* Static trips in each swap state, a 0.5 mV sweep through VIN and then 10 uV
* steps about its trip. The extracted comparator fails to converge at some
* sweep points at ss_cold with reltol=1e-4, so the sweeps run at the default
* reltol and the transient at 1e-4.
option reltol=1e-3
dc vramp $sweep_low $sweep_high 0.5m
meas dc coarse_a find v(ramp) when v(comp)=$half rise=1
let fine_low = coarse_a - 1m
let fine_high = coarse_a + 1m
dc vramp $&fine_low $&fine_high 10u
meas dc trip_a_static find v(ramp) when v(comp)=$half rise=1
meas dc vin_static find v(vin) when v(comp)=$half rise=1
set trip_a_static = $&trip_a_static
set vin_static = $&vin_static

alter vswap dc = $vdig_level
dc vramp $sweep_low $sweep_high 0.5m
meas dc coarse_b find v(ramp) when v(comp)=$half fall=1
let fine_low = coarse_b - 1m
let fine_high = coarse_b + 1m
dc vramp $&fine_low $&fine_high 10u
meas dc trip_b_static find v(ramp) when v(comp)=$half fall=1
set trip_b_static = $&trip_b_static

* slow ramps about the static trips
alterparam trip_a = $trip_a_static
alterparam trip_b = $trip_b_static
reset
option reltol=1e-4

save ramp vin comp vddd
tran 20n $&t_end
meas tran trip_a_slow find v(ramp) when v(comp)=$half rise=1 from=$&t_slow_a to=$&t_slow_b
meas tran trip_b_slow find v(ramp) when v(comp)=$half fall=1 from=$&t_slow_b to=$&t_normal_a
meas tran trip_a_normal find v(ramp) when v(comp)=$half rise=1 from=$&t_normal_a to=$&t_normal_b
meas tran trip_b_normal find v(ramp) when v(comp)=$half fall=1 from=$&t_normal_b to=$&t_test_a
meas tran trip_a_test find v(ramp) when v(comp)=$half rise=1 from=$&t_test_a to=$&t_test_b
meas tran trip_b_test find v(ramp) when v(comp)=$half fall=1 from=$&t_test_b to=$&t_end
meas tran vin_level_tran find v(vin) when v(comp)=$half rise=1 from=$&t_slow_a to=$&t_slow_b

* Offsets and residual on the slow ramp, as the specification measures them
let raw = (trip_a_slow - vin_level_tran) * 1e3
let residual = ((trip_a_slow + trip_b_slow) / 2 - vin_level_tran) * 1e3
let static_raw = ($trip_a_static - $vin_static) * 1e3
echo "raw_mv = $&raw"
echo "residual_mv = $&residual"
echo "static_raw_mv = $&static_raw"

* Lag behind the static trip of the same swap state
let lag_a_slow = (trip_a_slow - $trip_a_static) / slope_slow * 1e9
let lag_b_slow = (trip_b_slow - $trip_b_static) / slope_slow * 1e9
let lag_a_normal = (trip_a_normal - $trip_a_static) / slope_normal * 1e9
let lag_b_normal = (trip_b_normal - $trip_b_static) / slope_normal * 1e9
let lag_a_test = (trip_a_test - $trip_a_static) / slope_test * 1e9
let lag_b_test = (trip_b_test - $trip_b_static) / slope_test * 1e9
let delay = (lag_a_normal + lag_b_normal) / 2
echo "lag_a_slow_ns = $&lag_a_slow"
echo "lag_b_slow_ns = $&lag_b_slow"
echo "lag_a_normal_ns = $&lag_a_normal"
echo "lag_b_normal_ns = $&lag_b_normal"
echo "lag_a_test_ns = $&lag_a_test"
echo "lag_b_test_ns = $&lag_b_test"
echo "delay_ns = $&delay"
.endc

.end
