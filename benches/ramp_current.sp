* ramp_current: normal-mode ramp current with RAMP held from 0.05 V to 1.2 V

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* VREF and VIN through 1 kOhm
vvref vref_src 0 1.2
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1
vvin vin_src 0 0.6
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1

* static controls at VDDA level: ramp running, normal mode, reset and pedestal off, swap low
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
* slope trim at its default code, 24
xcap ramp vped rst ped ped_b 0 0 vdda vdda 0 0 0 ramp_cap
xswap ramp vin inp inn sw sw_b vdda 0 swap_network
xcmp inp inn comp ib_cmp vdda 0 vddd 0 comparator
xsync comp_buf comp vddd 0 sg13g2_buf_1

* RAMP held by the measuring source, so every leakage on the node is counted
vhold ramp 0 0.6

.control
set num_threads=1
save i(vhold)
dc vhold 0.05 1.2 0.01
let iramp = i(vhold)
let variation = 100 * (vecmax(iramp) - vecmin(iramp)) / mean(iramp)
echo "variation_pct = $&variation"
.endc

.end
