* ramp_noise: current noise of the ramp source into RAMP held at mid-range, normal and test mode

vdda vdda 0 {vdd}

* VREF through 1 kOhm, the input of the noise analysis
vvref vref_src 0 dc 1.2 ac 1
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1

* Ramp running, normal mode. Test mode is set in the loop below.
vrun run 0 {vdd}
vrun_b run_b 0 0
vtst tst 0 0
vtst_b tst_b 0 {vdd}

xbias vdda 0 ib_opa ib_cas bias_gen
xopamp vref x gate ib_opa vdda 0 vi_opamp
xsource gate x ramp vped ib_cas run run_b tst tst_b vdda 0 ib_cmp ramp_source

* The comparator's bias copy sinks into a held node. It is a branch of its own
* off the mirror gate, so the comparator itself is left out.
vcmp ib_cmp 0 {vdd - 1}

* RAMP held by a noiseless source. hsense gives its current as 1 V per A, since
* .noise only reads voltages.
vhold ramp 0 dc 0.6
hsense sense 0 vhold 1

.control
set num_threads=1
op
set vdda_level = $&v(vdda)

* Densities from 1 Hz to 100 MHz, 20 points a decade, so 1 kHz, 100 kHz and
* 1 MHz fall on points 60, 100 and 120.
foreach mode 0 1
  set name = normal
  if $mode = 1
    set name = test
    alter vtst dc = $vdda_level
    alter vtst_b dc = 0
  end
  op
  let current_na = i(vhold) * 1e9
  echo "current_na_$name = $&current_na"

  noise v(sense) vvref dec 20 1 100meg
  setplot previous
  if abs(frequency[120] / 1e6 - 1) > 1e-6
    echo "Error: ramp_noise frequency grid is not on decades"
  end

  * A negative noise power comes out of .noise as a nan or complex density,
  * so every point must be positive.
  if mean(onoise_spectrum gt 0) < 1
    echo "Error: ramp_noise $name density has points that are not positive"
  end
  wrdata ramp_noise_$mode onoise_spectrum

  * Flicker corner, where the density is sqrt(2) times that at 100 kHz,
  * interpolated on log scales
  let white = onoise_spectrum[100]
  let limit = sqrt(2) * white
  let k = 100
  while k > 0
    if onoise_spectrum[$&k] > limit
      break
    end
    let k = k - 1
  end
  if onoise_spectrum[$&k] <= limit
    echo "Error: ramp_noise $name density has no flicker corner above 1 Hz"
  end
  let next = k + 1
  let upper = onoise_spectrum[$&k]
  let lower = onoise_spectrum[$&next]
  let share = ln(upper / limit) / ln(upper / lower)
  let corner = frequency[$&k] * exp(share * ln(frequency[$&next] / frequency[$&k]))

  let density_1k = onoise_spectrum[60] * 1e12
  let density_100k = white * 1e12
  let density_1m = onoise_spectrum[120] * 1e12
  echo "density_1k_pa_$name = $&density_1k"
  echo "density_100k_pa_$name = $&density_100k"
  echo "density_1m_pa_$name = $&density_1m"
  echo "flicker_corner_hz_$name = $&corner"
end
.endc
