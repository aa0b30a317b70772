* lag_table: comparator static trip and lag against common mode, slope and swap state

* The command sets slope_normal and slope_test, the corner's own slopes in V/s.
.param slope_normal = 23e3
.param slope_test = 186e3
* Ramps start 100 mV below VIN, so the comparator leaves saturation as in a
* conversion, and end 50 mV above. Each is held 2 us low and 1 us high.
.param time_normal = {0.15 / slope_normal}
.param time_test = {0.15 / slope_test}
.param t_normal_a = 2u
.param t_normal_b = {t_normal_a + time_normal + 4u}
.param t_test_a = {t_normal_b + time_normal + 4u}
.param t_test_b = {t_test_a + time_test + 4u}
.param t_end = {t_test_b + time_test + 1u}
.csparam slope_normal = {slope_normal}
.csparam slope_test = {slope_test}
.csparam t_normal_a = {t_normal_a}
.csparam t_normal_b = {t_normal_b}
.csparam t_test_a = {t_test_a}
.csparam t_test_b = {t_test_b}
.csparam t_end = {t_end}

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vssd vssd 0 0

* VIN through 1 kOhm. RAMP is VIN's level plus the swept step, on 20 pF through
* 1 kOhm as in swap_offset.
vvin vin_src 0 0.6
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1
vlevel ramp_level 0 0.6
vstep ramp_src ramp_level dc 0 pwl(
+ 0 -0.1 {t_normal_a} -0.1 {t_normal_a + time_normal} 0.05
+ {t_normal_a + time_normal + 1u} 0.05 {t_normal_a + time_normal + 2u} -0.1
+ {t_normal_b} -0.1 {t_normal_b + time_normal} 0.05
+ {t_normal_b + time_normal + 1u} 0.05 {t_normal_b + time_normal + 2u} -0.1
+ {t_test_a} -0.1 {t_test_a + time_test} 0.05
+ {t_test_a + time_test + 1u} 0.05 {t_test_a + time_test + 2u} -0.1
+ {t_test_b} -0.1 {t_test_b + time_test} 0.05)
xrramp ramp_src ramp 0 rppd w=1u l=3.6u b=0 m=1
xcramp ramp 0 cap_cmim w=115.5u l=115.5u m=1

* SWAP from a kit buffer at VDDD, changed while RAMP is high, high in the B ramps
vswap swap_src 0 dc 0 pwl(0 0
+ {t_normal_a + time_normal + 1.5u} 0 {t_normal_a + time_normal + 1.501u} {vdig}
+ {t_normal_b + time_normal + 1.5u} {vdig} {t_normal_b + time_normal + 1.501u} 0
+ {t_test_a + time_test + 1.5u} 0 {t_test_a + time_test + 1.501u} {vdig})
xswapbuf swap swap_src vddd vssd sg13g2_buf_1
xls swap sw sw_b vdda vddd 0 level_shifter

xswap ramp vin inp inn sw sw_b vdda 0 swap_network
xcmp inp inn comp ibias vdda 0 vddd vssd comparator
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
op
let half_level = v(vddd) / 2
set half = $&half_level
set vdig_level = $&v(vddd)

foreach vin_level 0.05 0.6 1.15
  alter vvin dc = $vin_level
  alter vlevel dc = $vin_level

* Static trips in each swap state, the step swept through zero in 0.5 mV and
* then in 10 uV about the trip. As in swap_offset the sweeps run at reltol 1e-3
* to converge at ss_cold.
  option reltol=1e-3
  alter vswap dc = 0
  dc vstep -0.03 0.03 0.5m
  meas dc coarse_a find v(ramp) when v(comp)=$half rise=1
  let fine_low = coarse_a - $vin_level - 1m
  let fine_high = coarse_a - $vin_level + 1m
  dc vstep $&fine_low $&fine_high 10u
  meas dc trip_a find v(ramp) when v(comp)=$half rise=1
  meas dc vin_a find v(vin) when v(comp)=$half rise=1
  set trip_a = $&trip_a
  set vin_a = $&vin_a
  alter vswap dc = $vdig_level
  dc vstep -0.03 0.03 0.5m
  meas dc coarse_b find v(ramp) when v(comp)=$half fall=1
  let fine_low = coarse_b - $vin_level - 1m
  let fine_high = coarse_b - $vin_level + 1m
  dc vstep $&fine_low $&fine_high 10u
  meas dc trip_b find v(ramp) when v(comp)=$half fall=1
  meas dc vin_b find v(vin) when v(comp)=$half fall=1
  set trip_b = $&trip_b
  let offset_b = trip_b - vin_b
  let offset_a = $trip_a - $vin_a
  echo "offset 0 $vin_level $&offset_a"
  echo "offset 1 $vin_level $&offset_b"
  alter vswap dc = 0
  option reltol=1e-4

  save ramp comp vddd vin
  tran 20n $&t_end
  meas tran normal_a find v(ramp) when v(comp)=$half rise=1 from=$&t_normal_a to=$&t_normal_b
  meas tran normal_b find v(ramp) when v(comp)=$half fall=1 from=$&t_normal_b to=$&t_test_a
  meas tran test_a find v(ramp) when v(comp)=$half rise=1 from=$&t_test_a to=$&t_test_b
  meas tran test_b find v(ramp) when v(comp)=$half fall=1 from=$&t_test_b to=$&t_end
  let lag_normal_a = (normal_a - $trip_a) / slope_normal
  let lag_normal_b = (normal_b - $trip_b) / slope_normal
  let lag_test_a = (test_a - $trip_a) / slope_test
  let lag_test_b = (test_b - $trip_b) / slope_test
  echo "lag 0 $vin_level $&slope_normal $&lag_normal_a"
  echo "lag 1 $vin_level $&slope_normal $&lag_normal_b"
  echo "lag 0 $vin_level $&slope_test $&lag_test_a"
  echo "lag 1 $vin_level $&slope_test $&lag_test_b"
end
.endc
