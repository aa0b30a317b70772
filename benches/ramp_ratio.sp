* ramp_ratio: test-mode ramp current against eight normal units, RAMP held at 0.6 V

vdda vdda 0 {vdd}

* VREF through 1 kOhm
vvref vref_src 0 1.2
xrvref vref_src vref 0 rppd w=1u l=3.6u b=0 m=1

* static controls at VDDA level with the ramp running, TST raised for the second operating point
vrun run 0 {vdd}
vrun_b run_b 0 0
vtst tst 0 0
vtst_b tst_b 0 {vdd}
vrst rst 0 0
vped ped 0 0
vped_b ped_b 0 {vdd}

* ramp path only, IB_CMP left open
xbias vdda 0 ib_opa ib_cas bias_gen
xopamp vref x gate ib_opa vdda 0 vi_opamp
xsource gate x ramp vped ib_cas run run_b tst tst_b vdda 0 ib_cmp ramp_source
* slope trim at its default code, 24
xcap ramp vped rst ped ped_b 0 0 vdda vdda 0 0 0 ramp_cap

* RAMP held by the measuring source
vhold ramp 0 0.6

.control
set num_threads=1
save i(vhold) vdda

* normal mode
op
set normal_plot = $curplot
let vdd_level = v(vdda)
set vdd_value = "$&vdd_level"

* test mode, same mismatch draw
alter vtst dc = $vdd_value
alter vtst_b dc = 0
op
let i_normal = {$normal_plot}.i(vhold)
let i_test = i(vhold)

* Print no figure when the bias stayed off or the mode did not change, so that the run fails.
let i_normal_ua = 1e6 * i_normal
let i_test_ua = 1e6 * i_test
if (i_normal_ua < 0.2) | (i_normal_ua > 1.0) | (i_test_ua < 6 * i_normal_ua)
  echo "ramp_ratio: currents out of range, normal $&i_normal_ua uA, test $&i_test_ua uA"
else
  let error = 100 * (i_test / (8 * i_normal) - 1)
  echo "i_normal_ua = $&i_normal_ua"
  echo "i_test_ua = $&i_test_ua"
  echo "error_pct = $&error"
end
.endc

.end
