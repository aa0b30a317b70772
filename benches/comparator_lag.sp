* comparator_lag: decision lag of the comparator alone at the normal ramp slope

.param start = 0.5
.param slope = 23.4e3
.csparam slope = {slope}

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vssd vssd 0 0

* INN at mid-range through 1 kOhm
vinn inn_src 0 0.6
xrinn inn_src inn 0 rppd w=1u l=3.6u b=0 m=1

* INP is the top plate of a 20 pF ramp capacitor, driven through 1 kOhm. The
* ramp is held for 1 us and then rises for 6 us, and start is moved to 100 mV
* below the static trip before the transient.
vramp ramp_src 0 dc 0.6 pwl(0 {start} 1u {start} 7u {start + slope * 6u})
xrramp ramp_src inp 0 rppd w=1u l=3.6u b=0 m=1
xcramp inp 0 cap_cmim w=115.5u l=115.5u m=1

* bias_gen sinks 5 uA from IBIAS in the converter
ibias ibias 0 5u

xcmp inp inn comp ibias vdda 0 vddd vssd comparator

* synchroniser input load
xsync comp_buf comp vddd vssd sg13g2_buf_1

.control
set num_threads=1
save inp comp vddd

* static trip, coarse sweep and then 1 uV steps around it. On the extracted
* comparator at ss_cold some sweep points fail to converge with reltol=1e-4
* and come back from the transient fallback with false values, so the sweeps
* run at ngspice's default 1e-3, which gives the same trip at tt.
option reltol=1e-3
dc vramp 0.45 0.75 0.1m
let comp_half = v(vddd)[0] / 2
set half = $&comp_half
let coarse_trip = -1
meas dc coarse_trip find v(inp) when v(comp)=$half rise=1
if coarse_trip < 0
  echo "error: COMP does not rise in the DC sweep"
  quit 1
end
let fine_low = coarse_trip - 0.3m
let fine_high = coarse_trip + 0.3m
dc vramp $&fine_low $&fine_high 1u
let static_trip = -1
meas dc static_trip find v(inp) when v(comp)=$half rise=1
if static_trip < 0
  echo "error: COMP does not rise in the fine DC sweep"
  quit 1
end
let static_trip_mv = static_trip * 1e3
echo "static_trip_mv = $&static_trip_mv"
set trip = $&static_trip

* ramp from 100 mV below the trip
let ramp_start = $trip - 0.1
alterparam start = $&ramp_start
reset
option reltol=1e-4
tran 1n 7u 0 1n
let ramp_trip = -1
meas tran ramp_trip find v(inp) when v(comp)=$half rise=1
if ramp_trip < 0
  echo "error: COMP does not rise on the ramp"
  quit 1
end
let lag_ns = (ramp_trip - $trip) / slope * 1e9
echo "lag_ns = $&lag_ns"
.endc

.end
