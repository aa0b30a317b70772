* ramp_reset: RAMP start level after a half that ended high and after one that ended low

.include $ROOT/spice/ramp_adc.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vvref vref_src 0 1.2
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1
vvin vin_src 0 0.6
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1

* Controls as the controller drives them, in test mode. Half 1 runs for the whole
* 192-clock window (a clipped half, RAMP near 2.2 V), half 2 stops near 0.1 V.
* Each reset is 16 clocks on VSSA, 16 on VPED, switch open, bottom plate back, 8 settle clocks.
vrst rst_src 0 pwl(0 {vdig} 2u {vdig} 2.001u 0
+ 11.65u 0 11.651u {vdig} 13.25u {vdig} 13.251u 0
+ 14.35u 0 14.351u {vdig} 15.95u {vdig} 15.951u 0)
vped ped_src 0 pwl(0 0 12.45u 0 12.451u {vdig} 13.3u {vdig} 13.301u 0
+ 15.15u 0 15.151u {vdig} 16u {vdig} 16.001u 0)
vrun run_src 0 pwl(0 0 2.05u 0 2.051u {vdig} 11.65u {vdig} 11.651u 0
+ 13.7u 0 13.701u {vdig} 14.35u {vdig} 14.351u 0)
vtest test_src 0 {vdig}
vswap swap_src 0 0
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_ped ped ped_src vddd 0 sg13g2_buf_1
xbuf_run run run_src vddd 0 sg13g2_buf_1
xbuf_test test test_src vddd 0 sg13g2_buf_1
xbuf_swap swap swap_src vddd 0 sg13g2_buf_1

* Slope trim at the default code 24
vtrim_high trim_high 0 {vdig}

xadc vdda 0 vddd 0 vin vref swap rst ped run test 0 trim_high trim_high 0 0 0 comp ramp_adc
xcomp_load comp_buf comp vddd 0 sg13g2_buf_1

.control
set num_threads=1
save xadc.ramp xadc.xcap.bot
tran 5n 16.5u

meas tran ramp_peak max v(xadc.ramp) from=11u to=11.7u
meas tran start_high find v(xadc.ramp) at=13.65u
meas tran start_low find v(xadc.ramp) at=16.35u
meas tran bottom_min min v(xadc.xcap.bot) from=11.6u to=13.7u

let start_mv = start_low * 1000
let reset_residue_mv = (start_high - start_low) * 1000
let bottom_plate_low_mv = bottom_min * 1000
echo "ramp_peak_v = $&ramp_peak"
echo "start_mv = $&start_mv"
echo "reset_residue_mv = $&reset_residue_mv"
echo "bottom_plate_low_mv = $&bottom_plate_low_mv"
.endc

.end
