* bias_startup_slow: bias currents after VDDA rises from zero in 10 ms

vdda vdda 0 pwl(0 0 10m {vdd})
vddd vddd 0 {vdig}

* VREF and VIN through 1 kOhm. They rise with the supply, because a 1.2 V step
* against nodes held at zero stops the first time step at ff_hot.
vvref vref_src 0 pwl(0 0 10m 1.2)
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1
vvin vin_src 0 pwl(0 0 10m 0.6)
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1

* controls at VDDA level follow the supply: ramp in reset, units on the dump, normal mode
vrun run 0 0
vrun_b run_b 0 pwl(0 0 10m {vdd})
vtst tst 0 0
vtst_b tst_b 0 pwl(0 0 10m {vdd})
vrst rst 0 pwl(0 0 10m {vdd})
vped ped 0 0
vped_b ped_b 0 pwl(0 0 10m {vdd})

* bias outputs reach their loads through ammeters
xbias vdda 0 ib_opa ib_cas bias_gen
vm_cmp ib_cmp_load ib_cmp 0
vm_opa ib_opa_load ib_opa 0
vm_cas ib_cas_load ib_cas 0
xopamp vref x gate ib_opa_load vdda 0 vi_opamp
xsource gate x ramp vped ib_cas_load run run_b tst tst_b vdda 0 ib_cmp ramp_source
* slope trim at its default code, 24
xcap ramp vped rst ped ped_b 0 0 vdda vdda 0 0 0 ramp_cap
xcmp ramp vin comp ib_cmp_load vdda 0 vddd 0 comparator
xsync comp_buf comp vddd 0 sg13g2_buf_1

.control
set num_threads=1
save vdda vm_cmp#branch vm_opa#branch vm_cas#branch

* Every source is zero at the start, so the operating point is the dead state.
* With uic in its place, the hand-drawn comparator's extracted netlist stopped the
* first time step at ff_hot.
tran 1u 10.04m

let level = v(vdda)[length(v(vdda)) - 1]
meas tran t_supply when v(vdda)=$&level rise=1

* last exit from the 1% band of each output's final current
let last = length(time) - 1
let dev_cmp = abs(i(vm_cmp) / i(vm_cmp)[last] - 1)
let dev_opa = abs(i(vm_opa) / i(vm_opa)[last] - 1)
let dev_cas = abs(i(vm_cas) / i(vm_cas)[last] - 1)
meas tran t_cmp when dev_cmp=0.01 cross=last
meas tran t_opa when dev_opa=0.01 cross=last
meas tran t_cas when dev_cas=0.01 cross=last

* The currents follow a slow supply, so they usually settle before it reaches its level.
* That case reads zero.
let settle = (max(max(t_cmp, t_opa), t_cas) - t_supply) * 1e6
if settle < 0
  let settle = 0
end

* a dead bias has no band to settle in
let final_min = min(min(i(vm_cmp)[last], i(vm_opa)[last]), i(vm_cas)[last])
if final_min > 1e-6
  echo "settle_us = $&settle"
else
  echo "bias currents did not start"
end
.endc

.end
