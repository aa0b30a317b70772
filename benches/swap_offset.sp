* swap_offset: comparator offset in both swap states, slow and normal ramp

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vssd vssd 0 0

* VIN at mid-range through 1 kOhm
vvin vin_src 0 0.6
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1

* RAMP is the top plate of the 20 pF ramp capacitor, so we drive a 20 pF
* cap_cmim from a PWL source through 1 kOhm. The comparator then kicks back into
* 20 pF as in use, and the RC lag does not matter because trips are read on the
* node itself. The ramp runs from VIN - 15 mV to VIN + 15 mV four times, at
* 0.5 mV/us in state A and in state B, then at 23.4 mV/us in both.
vramp ramp_src 0 pwl(
+ 0 0.585 2u 0.585 62u 0.615
+ 63u 0.585 65u 0.585 125u 0.615
+ 126u 0.585 128u 0.585 129.282u 0.615
+ 131u 0.615 132u 0.585 134u 0.585 135.282u 0.615 136u 0.615)
xrramp ramp_src ramp 0 rppd w=1u l=3.6u b=0 m=1
xcramp ramp 0 cap_cmim w=115.5u l=115.5u m=1

* SWAP from a kit buffer at VDDD, 1 ns edges, high in the B phases
vswap swap_src 0 pwl(0 0 62u 0 62.001u {vdig} 125u {vdig} 125.001u 0 131u 0 131.001u {vdig})
xswapbuf swap swap_src vddd vssd sg13g2_buf_1
xls swap sw sw_b vdda vddd 0 level_shifter

xswap ramp vin inp inn sw sw_b vdda 0 swap_network
xcmp inp inn comp ibias vdda 0 vddd vssd comparator

* synchroniser input load
xsync comp_buf comp vddd vssd sg13g2_buf_1

* bias_gen feeds the comparator. Its other two outputs sink from VDDA, as
* their own loads would.
xbias vdda 0 ibias vdda vdda bias_gen

.control
set num_threads=1
save ramp vin comp vddd
tran 20n 136u
let half = v(vddd)[0] / 2

meas tran trip_a_slow find v(ramp) when v(comp)=$&half rise=1 from=2u to=62u
meas tran trip_b_slow find v(ramp) when v(comp)=$&half fall=1 from=65u to=125u
meas tran trip_a_normal find v(ramp) when v(comp)=$&half rise=1 from=128u to=131u
meas tran trip_b_normal find v(ramp) when v(comp)=$&half fall=1 from=134u to=136u
meas tran vin_level find v(vin) at=60u

let raw = (trip_a_slow - vin_level) * 1e3
let residual = ((trip_a_slow + trip_b_slow) / 2 - vin_level) * 1e3
let slope_step = 23.4e3 - 0.5e3
let delay_a = (trip_a_normal - trip_a_slow) / slope_step
let delay_b = (trip_b_normal - trip_b_slow) / slope_step
let delay = (delay_a + delay_b) / 2 * 1e9
echo "raw_mv = $&raw"
echo "residual_mv = $&residual"
echo "delay_ns = $&delay"
.endc

.end
