* ramp_path: comparator offset and lag on the real ramp path, beside swap_offset's ideal ramp at the same slope

.param vin_level = 0.6
.param vin_length = 3.6u
.param ideal = 0
.param slope_ideal = 22.7e3

* COMP does not stop the ramp here, so each real half runs until a ramp of
* slope_least would pass VIN by 50 mV. ss_cold gives about 19 V/ms at code 24.
.param slope_least = 17.5e3
.param time_run = {(vin_level + 0.07) / slope_least}
.param t_release_a = 2.05u
.param t_half_b = {t_release_a + time_run}
.param t_release_b = {t_half_b + 2.05u}
.param t_end_real = {t_release_b + time_run}

* Ideal ramps as in swap_offset, 100 mV below VIN to 50 mV above
.param time_ideal = {0.15 / slope_ideal}
.param t_ideal_a = 2u
.param t_ideal_b = {t_ideal_a + time_ideal + 4u}
.param t_end_ideal = {t_ideal_b + time_ideal + 1u}

.param t_swap = {ideal ? t_ideal_a + time_ideal + 1.5u : t_half_b}
.param level_real = {vdd * (1 - ideal)}
.csparam t_release_a = {t_release_a}
.csparam t_half_b = {t_half_b}
.csparam t_release_b = {t_release_b}
.csparam t_end_real = {t_end_real}
.csparam t_ideal_a = {t_ideal_a}
.csparam t_ideal_b = {t_ideal_b}
.csparam t_end_ideal = {t_end_ideal}

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* VREF and VIN through 1 kOhm. A longer vin_length raises VIN's source
* resistance (38.7u gives 10 kOhm).
vvref vref_src 0 1.2
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1
vvin vin_src 0 {vin_level}
xrvin vin_src vin 0 rppd w=1u l={vin_length} b=0 m=1

* Controls at VDDA level. Each real half holds reset for 32 clocks with the
* pedestal on in its second 16, opens the switch, drops the pedestal a clock
* later and releases the ramp 8 clocks after that. The ideal run keeps reset,
* pedestal and ramp off.
vrst rst 0 dc 0 pwl(0 {level_real} 1.6u {level_real} 1.601u 0
+ {t_half_b} 0 {t_half_b + 1n} {level_real} {t_half_b + 1.6u} {level_real} {t_half_b + 1.601u} 0)
vped ped 0 dc 0 pwl(0 0 0.8u 0 0.801u {level_real} 1.65u {level_real} 1.651u 0
+ {t_half_b + 0.8u} 0 {t_half_b + 0.801u} {level_real} {t_half_b + 1.65u} {level_real} {t_half_b + 1.651u} 0)
vped_b ped_b 0 dc {vdd} pwl(0 {vdd} 0.8u {vdd} 0.801u {vdd - level_real} 1.65u {vdd - level_real} 1.651u {vdd}
+ {t_half_b + 0.8u} {vdd} {t_half_b + 0.801u} {vdd - level_real} {t_half_b + 1.65u} {vdd - level_real}
+ {t_half_b + 1.651u} {vdd})
vrun run 0 dc 0 pwl(0 0 {t_release_a} 0 {t_release_a + 1n} {level_real} {t_half_b} {level_real} {t_half_b + 1n} 0
+ {t_release_b} 0 {t_release_b + 1n} {level_real})
vrun_b run_b 0 dc {vdd} pwl(0 {vdd} {t_release_a} {vdd} {t_release_a + 1n} {vdd - level_real}
+ {t_half_b} {vdd - level_real} {t_half_b + 1n} {vdd} {t_release_b} {vdd} {t_release_b + 1n} {vdd - level_real})
vtst tst 0 0
vtst_b tst_b 0 {vdd}
vsw sw 0 dc 0 pwl(0 0 {t_swap} 0 {t_swap + 1n} {vdd})
vsw_b sw_b 0 dc {vdd} pwl(0 {vdd} {t_swap} {vdd} {t_swap + 1n} 0)

* Real path at trim code 24
xbias vdda 0 ib_opa ib_cas bias_gen
xopamp vref x gate ib_opa vdda 0 vi_opamp
xsource gate x ramp vped ib_cas run run_b tst tst_b vdda 0 ib_cmp ramp_source
xcap ramp vped rst ped ped_b 0 0 vdda vdda 0 0 0 ramp_cap
xswap ramp vin inp inn sw sw_b vdda 0 swap_network
xcmp inp inn comp ib_cmp vdda 0 vddd 0 comparator
xsync comp_buf comp vddd 0 sg13g2_buf_1
xwire ramp 0 cparasitic C=30f

* Ideal drive as in swap_offset, a PWL step on VIN's own source through 1 kOhm,
* here into the real ramp capacitor. It holds RAMP for the static sweeps and
* drives the ideal ramps, and rdrive is altered open for the real run.
vstep ramp_src vin_src dc -0.1 pwl(0 -0.1 {t_ideal_a} -0.1 {t_ideal_a + time_ideal} 0.05
+ {t_ideal_a + time_ideal + 1u} 0.05 {t_ideal_a + time_ideal + 2u} -0.1
+ {t_ideal_b} -0.1 {t_ideal_b + time_ideal} 0.05)
xrramp ramp_src ramp_drive 0 rppd w=1u l=3.6u b=0 m=1
rdrive ramp_drive ramp 1

.control
set num_threads=1

* Levels are read as RAMP less VIN's source (ramp_from_vin), because a measure
* keeps 7 digits and a shell variable 6. Near 1.1 V that would round a trip to
* 10 uV steps, up to 0.2 ns of lag.
foreach level 0.1 0.6 1.1
  alterparam vin_level = $level
  alterparam ideal = 0
  reset
  op
  let half_level = v(vddd) / 2
  set half = $&half_level
  set vdda_level = $&v(vdda)
  echo "vin_v = $level"

* Static trips in each swap state, ramp source off and RAMP held through
* 1 kOhm, a 0.5 mV sweep within 10 mV of VIN and then 10 uV steps about the
* trip. As in swap_offset the sweeps run at reltol 1e-3 to converge at ss_cold.
  option reltol=1e-3
  alter vsw dc = 0
  alter vsw_b dc = $vdda_level
  dc vstep -0.01 0.01 0.5m
  let ramp_from_vin = v(ramp) - $level
  meas dc coarse_a find ramp_from_vin when v(comp)=$half rise=1
  let fine_low = coarse_a - 0.5m
  let fine_high = coarse_a + 0.5m
  dc vstep $&fine_low $&fine_high 10u
  let ramp_from_vin = v(ramp) - $level
  meas dc static_a find ramp_from_vin when v(comp)=$half rise=1
  set static_a = $&static_a

  alter vsw dc = $vdda_level
  alter vsw_b dc = 0
  dc vstep -0.01 0.01 0.5m
  let ramp_from_vin = v(ramp) - $level
  meas dc coarse_b find ramp_from_vin when v(comp)=$half fall=1
  let fine_low = coarse_b - 0.5m
  let fine_high = coarse_b + 0.5m
  dc vstep $&fine_low $&fine_high 10u
  let ramp_from_vin = v(ramp) - $level
  meas dc static_b find ramp_from_vin when v(comp)=$half fall=1
  set static_b = $&static_b

* Real path, ideal drive open. The transient's operating point takes the DC
* values, so they are set to the PWL's first point, RAMP in reset in state A.
  alter rdrive = 1e15
  alter vrst dc = $vdda_level
  alter vsw dc = 0
  alter vsw_b dc = $vdda_level
  option reltol=1e-4
  save ramp comp vddd
  tran 20n $&t_end_real
  let ramp_from_vin = v(ramp) - $level

* Slope from 70 to 20 mV below VIN, before the comparator leaves saturation.
* Times are differences from trig and targ, since an instant late in the run
* keeps only 0.1 ns.
  meas tran band_a trig ramp_from_vin val=-0.07 rise=1 td=$&t_release_a targ ramp_from_vin val=-0.02 rise=1 td=$&t_release_a
  meas tran band_b trig ramp_from_vin val=-0.07 rise=1 td=$&t_release_b targ ramp_from_vin val=-0.02 rise=1 td=$&t_release_b
  let slope_a = 0.05 / band_a
  let slope_b = 0.05 / band_b
  let slope = (slope_a + slope_b) / 2
  set slope = $&slope

* Lag from RAMP's crossing of the static trip to COMP. Each half must trip
* before it ends, or the measure fails and voids the run.
  meas tran lag_a trig ramp_from_vin val=$static_a rise=1 td=$&t_release_a targ v(comp) val=$half rise=1 td=$&t_release_a
  meas tran lag_b trig ramp_from_vin val=$static_b rise=1 td=$&t_release_b targ v(comp) val=$half fall=1 td=$&t_release_b
  meas tran switch_a when v(comp)=$half rise=1 from=$&t_release_a to=$&t_half_b
  meas tran switch_b when v(comp)=$half fall=1 from=$&t_release_b to=$&t_end_real
  meas tran trip_a find ramp_from_vin at=$&switch_a
  meas tran trip_b find ramp_from_vin at=$&switch_b
  let lag_a_real = lag_a * 1e9
  let lag_b_real = lag_b * 1e9
  let delay_real = (lag_a_real + lag_b_real) / 2
  let raw_real = (trip_a - trip_b) / 2 * 1e3
  let residual_real = (trip_a + trip_b) / 2 * 1e3
  set lag_a_real = $&lag_a_real
  set lag_b_real = $&lag_b_real
  set delay_real = $&delay_real
  set raw_real = $&raw_real
  set residual_real = $&residual_real

* Kickback left on RAMP 200 ns after each trip, against the band's line
  meas tran band_end_a when ramp_from_vin=-0.02 rise=1 from=$&t_release_a to=$&t_half_b
  meas tran band_end_b when ramp_from_vin=-0.02 rise=1 from=$&t_release_b to=$&t_end_real
  let after_a = switch_a + 200n
  let after_b = switch_b + 200n
  meas tran kept_a find ramp_from_vin at=$&after_a
  meas tran kept_b find ramp_from_vin at=$&after_b
  let kick_a = (kept_a + 0.02 - slope_a * (after_a - band_end_a)) * 1e3
  let kick_b = (kept_b + 0.02 - slope_b * (after_b - band_end_b)) * 1e3
  set kick_a = $&kick_a
  set kick_b = $&kick_b

* Ideal ramps at the real path's own slope
  alterparam slope_ideal = $slope
  alterparam ideal = 1
  reset
  option reltol=1e-4
  save ramp comp vddd
  tran 20n $&t_end_ideal
  let ramp_from_vin = v(ramp) - $level
  meas tran trip_ideal_a find ramp_from_vin when v(comp)=$half rise=1 from=$&t_ideal_a to=$&t_ideal_b
  meas tran trip_ideal_b find ramp_from_vin when v(comp)=$half fall=1 from=$&t_ideal_b to=$&t_end_ideal
  let lag_a_ideal = (trip_ideal_a - $static_a) / $slope * 1e9
  let lag_b_ideal = (trip_ideal_b - $static_b) / $slope * 1e9
  let delay_ideal = (lag_a_ideal + lag_b_ideal) / 2
  let raw_ideal = (trip_ideal_a - trip_ideal_b) / 2 * 1e3
  let residual_ideal = (trip_ideal_a + trip_ideal_b) / 2 * 1e3

  let slope_vms = $slope * 1e-3
  echo "slope_vms = $&slope_vms"
  echo "lag_a_real_ns = $lag_a_real"
  echo "lag_a_ideal_ns = $&lag_a_ideal"
  echo "lag_b_real_ns = $lag_b_real"
  echo "lag_b_ideal_ns = $&lag_b_ideal"
  echo "delay_real_ns = $delay_real"
  echo "delay_ideal_ns = $&delay_ideal"
  echo "raw_real_mv = $raw_real"
  echo "raw_ideal_mv = $&raw_ideal"
  echo "residual_real_mv = $residual_real"
  echo "residual_ideal_mv = $&residual_ideal"
  echo "kick_a_mv = $kick_a"
  echo "kick_b_mv = $kick_b"
end
.endc

.end
