* comparator_noise: input-referred comparator noise at the trip point, .noise estimate

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vssd vssd 0 0

* VIN at mid-range through 1 kOhm
vvin vin_src 0 dc 0.6 ac 1
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1

* RAMP held on its 20 pF capacitor, set to the trip point below
vramp ramp_src 0 dc 0.6
xrramp ramp_src ramp 0 rppd w=1u l=3.6u b=0 m=1
xcramp ramp 0 cap_cmim w=115.5u l=115.5u m=1

* swap state A (SWAP low) through a kit buffer and a level shifter
vswap swap_src 0 0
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
option sparse

* trip point: RAMP where COMP crosses half of VDDD
dc vramp 0.585 0.615 20u
let half = v(vddd)[0] / 2
meas dc ramp_trip when v(comp)=$&half cross=1
alter vramp dc = ramp_trip

* gain from VIN to the first-stage output
ac dec 10 1k 10G
let first_stage = mag(v(xcmp.p1) - v(xcmp.n1))
meas ac gain_lf find first_stage at=1k
set gain = $&gain_lf

* We integrate the first-stage output noise from 1 kHz to 10 GHz and refer it to
* the input with the 1 kHz gain above. The band is then that of the first stage,
* whose pole sits near 20 MHz. The later stages only narrow it, which makes this
* an upper estimate for one decision.
noise v(xcmp.p1, xcmp.n1) vvin dec 20 1k 10G 1000
setplot noise2
let vn = onoise_total / $gain * 1e6

* The VIN resistor is printed to show that rppd is noisy in .noise. The
* per-device totals that ngspice lists are wrong for these models, so only
* named components are read. The swap network is simulated from its extracted
* layout, whose devices Magic numbers, so its on switches are not named here.
let resistor = "onoise_total_n.xrvin.nr1_body thermal noise" / $gain * 1e6
echo "vn_uv = $&vn"
echo "vin_resistor_uv = $&resistor"

* Input-referred density for the datasheet. With a summary interval ngspice keeps
* only one point of the spectrum, so the analysis runs once more without one.
noise v(xcmp.p1, xcmp.n1) vvin dec 20 1k 10G
setplot noise3
let input_density = onoise_spectrum / $gain
wrdata comparator_noise_density input_density
.endc

.end
