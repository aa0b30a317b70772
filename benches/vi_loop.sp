* vi_loop: converter loop gain by double injection at the op-amp output, normal and test mode

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* VREF and VIN through 1 kOhm
vvref vref_src 0 1.2
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1
vvin vin_src 0 0.6
xrvin vin_src vin 0 rppd w=1u l=3.6u b=0 m=1

* static controls at VDDA level, ramp running; TST is raised for the second pair of runs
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
xopamp vref x amp_out ib_opa vdda 0 vi_opamp
xsource gate x ramp vped ib_cas run run_b tst tst_b vdda 0 ib_cmp ramp_source
* slope trim at its default code, 24
xcap ramp vped rst ped ped_b 0 0 vdda vdda 0 0 0 ramp_cap
xswap ramp vin inp inn sw sw_b vdda 0 swap_network
xcmp inp inn comp ib_cmp vdda 0 vddd 0 comparator
xsync comp_buf comp vddd 0 sg13g2_buf_1

* RAMP held mid-range; the loop does not see it through the cascodes
vhold ramp 0 0.6

* loop break: series voltage and shunt current injection, one at a time
vinject amp_out gate dc 0 ac 1
iinject 0 amp_out dc 0 ac 0

.control
set num_threads=1
save amp_out vinject#branch vdda

* Middlebrook's voltage and current injections, combined as by Tian:
* T = -1 / (1 - 1 / (2 (i1 v2 - v1 i2) + v1 + i2)), where run 1 injects voltage
* and run 2 injects current into the driving side.
op
let vdd_level = v(vdda)
set vdd_value = "$&vdd_level"

ac dec 20 1 1g
set run1 = $curplot
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 1 1g
let v1 = {$run1}.v(amp_out)
let i1 = {$run1}.i(vinject)
let t_normal = -1 / (1 - 1 / (2 * (i1 * v(amp_out) - v1 * i(vinject)) + v1 + i(vinject)))
let db_normal = db(t_normal)
let phase_normal = 180 / pi * cph(t_normal)
meas ac fu_normal when db_normal=0 fall=1
meas ac phu_normal find phase_normal at=fu_normal
let pm_normal = 180 + phu_normal
echo "pm_normal_deg = $&pm_normal"

* test mode: eight units on RAMP
alter vtst dc = $vdd_value
alter vtst_b dc = 0
alter vinject ac = 1
alter iinject ac = 0
ac dec 20 1 1g
set run3 = $curplot
alter vinject ac = 0
alter iinject ac = 1
ac dec 20 1 1g
let v3 = {$run3}.v(amp_out)
let i3 = {$run3}.i(vinject)
let t_test = -1 / (1 - 1 / (2 * (i3 * v(amp_out) - v3 * i(vinject)) + v3 + i(vinject)))
let db_test = db(t_test)
let phase_test = 180 / pi * cph(t_test)
meas ac fu_test when db_test=0 fall=1
meas ac phu_test find phase_test at=fu_test
let pm_test = 180 + phu_test
echo "pm_test_deg = $&pm_test"
.endc

.end
