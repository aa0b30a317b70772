* ramp_start: RAMP level at release in each mode, from the analog top, at one trim code

.param trim_code = 24

.include $ROOT/spice/ramp_adc.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vvref vref_src 0 1.2
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1
vvin vin_src 0 0.6
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1

* Controls as the controller drives them, at 50 ns a clock: pedestal at clock
* 16, switch open at 32, bottom plate back at 33, release at 41. A normal-mode
* half is released at 3.05 us and a test-mode one at 8.05 us.
vrst rst_src 0 pwl(0 {vdig} 2.6u {vdig} 2.601u 0 5.1u 0 5.101u {vdig} 7.6u {vdig} 7.601u 0)
vped ped_src 0 pwl(0 0 1.8u 0 1.801u {vdig} 2.65u {vdig} 2.651u 0
+ 6.8u 0 6.801u {vdig} 7.65u {vdig} 7.651u 0)
vrun run_src 0 pwl(0 0 3.05u 0 3.051u {vdig} 5.1u {vdig} 5.101u 0 8.05u 0 8.051u {vdig})
vtest test_src 0 pwl(0 0 5.2u 0 5.201u {vdig})
vswap swap_src 0 0
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_ped ped ped_src vddd 0 sg13g2_buf_1
xbuf_run run run_src vddd 0 sg13g2_buf_1
xbuf_test test test_src vddd 0 sg13g2_buf_1
xbuf_swap swap swap_src vddd 0 sg13g2_buf_1

* Slope trim code as static levels at VDDD, bit k of the parameter
vtrim5 trim5 0 {vdig * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vtrim4 trim4 0 {vdig * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3 0 {vdig * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2 0 {vdig * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdig * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdig * (floor(trim_code) - 2 * floor(trim_code / 2))}
xadc vdda 0 vddd 0 vin vref swap rst ped run test trim5 trim4 trim3 trim2 trim1 trim0 comp ramp_adc
xcomp_load comp_buf comp vddd 0 sg13g2_buf_1

.control
set num_threads=1
save xadc.ramp
tran 5n 9.1u

* Straight line through two points after release, taken back to the edge of
* RAMP_EN at the buffer input. Charge injection and the shifter delay are in it.
meas tran normal_1 find v(xadc.ramp) at=4.05u
meas tran normal_2 find v(xadc.ramp) at=5.05u
meas tran test_1 find v(xadc.ramp) at=8.55u
meas tran test_2 find v(xadc.ramp) at=9.05u
let start_normal = normal_1 - (normal_2 - normal_1)
let start_test = test_1 - (test_2 - test_1)
echo "start normal $&start_normal"
echo "start test $&start_test"
.endc
