* swap_ron: on-resistance of each conducting transmission gate, 0 to 1.2 V, both swap states

vdda vdda 0 {vdd}

* SW and SW_B at VDDA levels, as the level shifters drive them. xa is in
* state A (SW low), xb in state B (SW high).
vsw_a sw_a 0 0
vswb_a swb_a 0 {vdd}
vsw_b sw_b 0 {vdd}
vswb_b swb_b 0 0

* RAMP and VIN are held at the same level, so the off gates see no voltage
* and carry none of the test current.
vin vin 0 0
vramp ramp vin 0

xa ramp vin inp_a inn_a sw_a swb_a vdda 0 swap_network
xb ramp vin inp_b inn_b sw_b swb_b vdda 0 swap_network

* 1 uA into each far side. In use that side drives only the comparator's gates,
* which take no DC current.
itest_a_inp 0 inp_a dc 1u
itest_a_inn 0 inn_a dc 1u
itest_b_inp 0 inp_b dc 1u
itest_b_inn 0 inn_b dc 1u

.control
set num_threads=1
save vin ramp inp_a inn_a inp_b inn_b
dc vin 0 1.2 10m

* state A: RAMP to INP, VIN to INN; state B: VIN to INP, RAMP to INN
let r_ramp_inp = (v(inp_a) - v(ramp)) / 1u
let r_vin_inn = (v(inn_a) - v(vin)) / 1u
let r_vin_inp = (v(inp_b) - v(vin)) / 1u
let r_ramp_inn = (v(inn_b) - v(ramp)) / 1u

let ron_ramp_inp = -1
let ron_vin_inn = -1
let ron_vin_inp = -1
let ron_ramp_inn = -1
meas dc ron_ramp_inp max r_ramp_inp
meas dc ron_vin_inn max r_vin_inn
meas dc ron_vin_inp max r_vin_inp
meas dc ron_ramp_inn max r_ramp_inn
if (ron_ramp_inp <= 0) | (ron_vin_inn <= 0) | (ron_vin_inp <= 0) | (ron_ramp_inn <= 0)
  echo "error: a gate gave no on-resistance"
  quit 1
end

let ron_a = max(ron_ramp_inp, ron_vin_inn) / 1k
let ron_b = max(ron_vin_inp, ron_ramp_inn) / 1k
let ron_max = max(ron_a, ron_b)
echo "ron_a_kohm = $&ron_a"
echo "ron_b_kohm = $&ron_b"
echo "ron_max_kohm = $&ron_max"
.endc

.end
