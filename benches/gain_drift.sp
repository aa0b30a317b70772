* gain_drift: normal-mode ramp slope at -20 C and 110 C against 27 C

.include $ROOT/spice/ramp_adc.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vvref vref_src 0 1.2
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1
vvin vin_src 0 0.6
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1

* Controls as the controller drives them in normal mode: reset until 2 us,
* then the normal unit on RAMP. The trim is at its default code, 24.
vrst rst_src 0 pwl(0 {vdig} 2u {vdig} 2.001u 0)
vrun run_src 0 pwl(0 0 2.05u 0 2.051u {vdig})
vped ped_src 0 0
vtest test_src 0 0
vswap swap_src 0 0
xbuf_rst rst rst_src vddd 0 sg13g2_buf_1
xbuf_ped ped ped_src vddd 0 sg13g2_buf_1
xbuf_run run run_src vddd 0 sg13g2_buf_1
xbuf_test test test_src vddd 0 sg13g2_buf_1
xbuf_swap swap swap_src vddd 0 sg13g2_buf_1

xadc vdda 0 vddd 0 vin vref swap rst ped run test 0 vddd vddd 0 0 0 comp ramp_adc
xcomp_load comp_buf comp vddd 0 sg13g2_buf_1

.control
set num_threads=1
save xadc.ramp

* The slope is read on RAMP itself, from 0.1 V to 1.1 V, so it holds the
* reference resistor, the mirror, the op-amp and the ramp capacitor at each
* temperature. The capacitor alone (3.6 ppm/K) would move the slope by
* +0.017% at -20 C and -0.031% at 110 C.
foreach temperature 27 -20 110
  option temp=$temperature
  tran 20n 58u
  let t_low = -1
  let t_high = -1
  meas tran t_low when v(xadc.ramp)=0.1 rise=1 from=2.1u
  meas tran t_high when v(xadc.ramp)=1.1 rise=1 from=2.1u
  if t_low < 0
    echo "error: RAMP does not reach 0.1 V at $temperature C"
    quit 1
  end
  if t_high < 0
    echo "error: RAMP does not reach 1.1 V at $temperature C"
    quit 1
  end
  let slope = 1.0 / (t_high - t_low) * 1e-3
  if $temperature = 27
    set slope_room = $&slope
    echo "slope_room_vms = $&slope"
  end
  if $temperature = -20
    set slope_cold = $&slope
    echo "slope_cold_vms = $&slope"
  end
  if $temperature = 110
    set slope_hot = $&slope
    echo "slope_hot_vms = $&slope"
  end
end

* Drift of the slope against 27 C, in percent
let cold = 100 * ($slope_cold / $slope_room - 1)
let hot = 100 * ($slope_hot / $slope_room - 1)
echo "cold_pct = $&cold"
echo "hot_pct = $&hot"
.endc

.end
