* comparator_lag: decision lag of the comparator alone at the normal ramp slope, in both swap states

.param start = 0.5
.param slope = 22.7e3
.csparam slope = {slope}

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vssd vssd 0 0

* The ramp is the top plate of a 20 pF ramp capacitor, driven through
* 1 kOhm. It is held for 1 us and then rises for 6 us, and start is moved to
* 100 mV below the lower of the two static trips before the transient. The
* fixed input sits at mid-range through 1 kOhm.
vramp ramp_src 0 dc 0.6 pwl(0 {start} 1u {start} 7u {start + slope * 6u})
vfixed fixed_src 0 0.6

* state A: INP ramps against INN, COMP rises
xrramp_a ramp_src inp_a 0 rppd w=1u l=3.6u b=0 m=1
xcramp_a inp_a 0 cap_cmim w=115.5u l=115.5u m=1
xrfixed_a fixed_src inn_a 0 rppd w=1u l=3.6u b=0 m=1
ibias_a ibias_a 0 5.6u
xcmp_a inp_a inn_a comp_a ibias_a vdda 0 vddd vssd comparator
xsync_a sync_a comp_a vddd vssd sg13g2_buf_1

* state B: INN ramps against INP, COMP falls
xrramp_b ramp_src inn_b 0 rppd w=1u l=3.6u b=0 m=1
xcramp_b inn_b 0 cap_cmim w=115.5u l=115.5u m=1
xrfixed_b fixed_src inp_b 0 rppd w=1u l=3.6u b=0 m=1
ibias_b ibias_b 0 5.6u
xcmp_b inp_b inn_b comp_b ibias_b vdda 0 vddd vssd comparator
xsync_b sync_b comp_b vddd vssd sg13g2_buf_1

.control
set num_threads=1
save inp_a inn_b comp_a comp_b vddd

* static trips, coarse sweep and then 1 uV steps around each. On the
* extracted comparator at ss_cold some sweep points fail to converge with
* reltol=1e-4 and come back from the transient fallback with false values,
* so the sweeps run at ngspice's default 1e-3, which gives the same trip at tt.
option reltol=1e-3
dc vramp 0.45 0.75 0.1m
let comp_half = v(vddd)[0] / 2
set half = $&comp_half
let coarse_a = -1
let coarse_b = -1
meas dc coarse_a find v(inp_a) when v(comp_a)=$half rise=1
meas dc coarse_b find v(inn_b) when v(comp_b)=$half fall=1
if coarse_a < 0
  echo "error: COMP does not rise in state A's DC sweep"
  quit 1
end
if coarse_b < 0
  echo "error: COMP does not fall in state B's DC sweep"
  quit 1
end
set coarse_a = $&coarse_a
set coarse_b = $&coarse_b

let fine_low = $coarse_a - 0.3m
let fine_high = $coarse_a + 0.3m
dc vramp $&fine_low $&fine_high 1u
let static_a = -1
meas dc static_a find v(inp_a) when v(comp_a)=$half rise=1
if static_a < 0
  echo "error: COMP does not rise in state A's fine DC sweep"
  quit 1
end
set trip_a = $&static_a

let fine_low = $coarse_b - 0.3m
let fine_high = $coarse_b + 0.3m
dc vramp $&fine_low $&fine_high 1u
let static_b = -1
meas dc static_b find v(inn_b) when v(comp_b)=$half fall=1
if static_b < 0
  echo "error: COMP does not fall in state B's fine DC sweep"
  quit 1
end
set trip_b = $&static_b

let static_trip_a_mv = $trip_a * 1e3
let static_trip_b_mv = $trip_b * 1e3
echo "static_trip_a_mv = $&static_trip_a_mv"
echo "static_trip_b_mv = $&static_trip_b_mv"

* ramp from 100 mV below the lower trip
let ramp_start = $trip_a - 0.1
if $trip_b < $trip_a
  let ramp_start = $trip_b - 0.1
end
alterparam start = $&ramp_start
reset
option reltol=1e-4
tran 1n 7u 0 1n
let ramp_trip_a = -1
let ramp_trip_b = -1
meas tran ramp_trip_a find v(inp_a) when v(comp_a)=$half rise=1
meas tran ramp_trip_b find v(inn_b) when v(comp_b)=$half fall=1
if ramp_trip_a < 0
  echo "error: COMP does not rise on state A's ramp"
  quit 1
end
if ramp_trip_b < 0
  echo "error: COMP does not fall on state B's ramp"
  quit 1
end
let lag_a_ns = (ramp_trip_a - $trip_a) / slope * 1e9
let lag_b_ns = (ramp_trip_b - $trip_b) / slope * 1e9
let lag_ns = (lag_a_ns + lag_b_ns) / 2
echo "lag_a_ns = $&lag_a_ns"
echo "lag_b_ns = $&lag_b_ns"
echo "lag_ns = $&lag_ns"
.endc

.end
