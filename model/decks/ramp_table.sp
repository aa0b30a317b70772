* ramp_table: ramp current and RAMP capacitance against RAMP, at one trim code

.param trim_code = 24

* RAMP spans from below the pedestal to the top of the count window
.param ramp_low = -0.04
.param ramp_high = 2.25
.param ramp_step = 0.01
.csparam ramp_low = {ramp_low}
.csparam ramp_high = {ramp_high}
.csparam ramp_step = {ramp_step}

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* VREF and VIN through 1 kOhm
vvref vref_src 0 1.2
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1
vvin vin_src 0 dc 0.6 pwl(0 0 3.5u 0 3.51u 0.2 7u 0.2 7.01u 0.4 10.5u 0.4 10.51u 0.6
+ 14u 0.6 14.01u 0.8 17.5u 0.8 17.51u 1.0 21u 1.0 21.01u 1.2)
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1

* Controls at VDDA level: ramp running, reset and pedestal off. Mode and swap
* state are set in the loops below.
vrun run 0 {vdd}
vrun_b run_b 0 0
vtst tst 0 0
vtst_b tst_b 0 {vdd}
vrst rst 0 0
vped ped 0 0
vped_b ped_b 0 {vdd}
vsw sw 0 0
vsw_b sw_b 0 {vdd}

xbias vdda 0 ib_opa ib_cas bias_gen
xopamp vref x gate ib_opa vdda 0 vi_opamp
xsource gate x ramp vped ib_cas run run_b tst tst_b vdda 0 ib_cmp ramp_source
* Slope trim code as static levels at VDDA, bit k of the parameter
vtrim5 trim5 0 {vdd * (floor(trim_code / 32) - 2 * floor(trim_code / 64))}
vtrim4 trim4 0 {vdd * (floor(trim_code / 16) - 2 * floor(trim_code / 32))}
vtrim3 trim3 0 {vdd * (floor(trim_code / 8) - 2 * floor(trim_code / 16))}
vtrim2 trim2 0 {vdd * (floor(trim_code / 4) - 2 * floor(trim_code / 8))}
vtrim1 trim1 0 {vdd * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
vtrim0 trim0 0 {vdd * (floor(trim_code) - 2 * floor(trim_code / 2))}
xcap ramp vped rst ped ped_b 0 trim5 trim4 trim3 trim2 trim1 trim0 ramp_cap
xswap ramp vin inp inn sw sw_b vdda 0 swap_network
xcmp inp inn comp ib_cmp vdda 0 vddd 0 comparator
xsync comp_buf comp vddd 0 sg13g2_buf_1
xwire ramp 0 cparasitic C=30f

* RAMP held by the measuring source, so every leakage and every capacitance on
* the node is seen through its current. For the capacitance RAMP rises at 1 V/us
* from -0.1 V to 10 mV past VIN, at each VIN row in turn, and falls back. The
* first 60 mV of each rise hold the mirror's settling and are not read.
vhold ramp 0 dc 0.6 pwl(0 -0.1
+ 0.5u -0.1 0.61u 0.01 0.72u -0.1
+ 4u -0.1 4.31u 0.21 4.62u -0.1
+ 7.5u -0.1 8.01u 0.41 8.52u -0.1
+ 11u -0.1 11.71u 0.61 12.42u -0.1
+ 14.5u -0.1 15.41u 0.81 16.32u -0.1
+ 18u -0.1 19.11u 1.01 20.22u -0.1
+ 21.5u -0.1 22.81u 1.21 24.12u -0.1)

.control
set num_threads=1
op
set vdda_level = $&v(vdda)

* Current against RAMP, swap low, VIN at mid-range, normal then test mode
foreach mode 0 1
  if $mode = 1
    alter vtst dc = $vdda_level
    alter vtst_b dc = 0
  end
  dc vhold $&ramp_low $&ramp_high $&ramp_step
  let current = i(vhold)
  wrdata current_$mode current
end

* Charging current on the rising edges, normal mode, in each swap state. Less
* the current above, it is C(V) times the rate. In test mode seven more unit
* drains join RAMP. At tt they moved C by under 1 fF, so the model takes this
* table in both modes.
alter vtst dc = 0
alter vtst_b dc = $vdda_level
save ramp vin i(vhold)
foreach swap 0 1
  if $swap = 1
    alter vsw dc = $vdda_level
    alter vsw_b dc = 0
  end
  tran 5n 24.5u 0 5n
  wrdata sweep_$swap v(ramp) v(vin) i(vhold)
end
.endc
