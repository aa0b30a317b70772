* level_shift: level shifter delay from a VDDD buffer into a swap network control input

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}

* stimulus through a kit buffer, 1 ns edges
vstim a 0 pulse(0 {vdig} 20n 1n 1n 99n 200n)
xdrv in a vddd 0 sg13g2_buf_1

xdut in out out_b vdda vddd 0 level_shifter

* load: one swap network, as in use
vramp ramp 0 0
vvin vin 0 0.6
xload ramp vin inp inn out out_b vdda 0 swap_network

.control
set num_threads=1
save in out out_b vdda vddd
tran 0.02n 220n
let half_in = v(vddd)[0] / 2
let half_out = v(vdda)[0] / 2
meas tran rise_out trig v(in) val=$&half_in rise=1 targ v(out) val=$&half_out rise=1
meas tran fall_out_b trig v(in) val=$&half_in rise=1 targ v(out_b) val=$&half_out fall=1
meas tran fall_out trig v(in) val=$&half_in fall=1 targ v(out) val=$&half_out fall=1
meas tran rise_out_b trig v(in) val=$&half_in fall=1 targ v(out_b) val=$&half_out rise=1
let worst = max(max(rise_out, fall_out_b), max(fall_out, rise_out_b))
let delay = worst * 1e9
echo "delay_ns = $&delay"
.endc

.end
