# ramp_adc

ramp_adc is a 10-bit single-slope monitor ADC for a processor die in IHP SG13G2. It digitises on-chip supply and thermal-diode voltages from 0 to 1.2 V. The analog part runs from VDDA (3.0 to 3.6 V) on sg13_hv devices and the controller from VDDD (1.08 to 1.32 V) on sg13g2_stdcell, from -20 to 110 C. The bench supplies a 20 MHz clock and a 1.2 V reference.

A conversion is two half-conversions. In the first the ramp drives the comparator's positive input and VIN its negative one, and in the second the swap network exchanges them. The controller counts clocks from ramp release to the comparator trip in each half and averages the two counts, so the comparator's static offset, which enters the two halves with opposite signs, drops out. A test mode raises the ramp current eightfold (128 counts full scale) and reads both raw half counts, so a tester gets the slope and the comparator offset in microseconds.

```
 VREF ─►[vi_opamp]─►(pass nmos)─ X ─[rppd 128k]─ VSSA          bias_gen ─► op-amp, comparator, cascode bias
            ▲ (−)        │         │
            └────────────┼─────────┘
                   [ramp_source] cascoded PMOS mirror 20:1, 1 unit (normal) or 8 units (test)
                         │ RAMP                          steered to a dump node until RAMP_EN
                   [ramp_cap] 20 pF cap_cmim, NMOS reset, bottom plate VSSA or VPED
                         │
 VIN ──────────────►[swap_network]═══►[comparator]──► COMP (VDDD) ──► adc_ctrl (SystemVerilog)
                         ▲                                                  │
                   [level_shifter] x5  ◄── SWAP RAMP_RST PED_EN RAMP_EN TEST┘
```

## Results

RESULTS_TABLE

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the controller for ngspice's d_cosim, and runs one test-mode conversion of the whole converter at the typical corner, printing its counts and code |
| `make test` | the above, the project's pytest cases, `signoff run` on every configuration in `signoff/`, then the list of open items in `signoff/pending` |

`.ci/run` installs what the build needs and calls `make test`. CI_TIME

## Sign-off

The project needs `signoff`, the group's sign-off tool, on the PATH (it is installed with the machine image, not by this project). `signoff run signoff/ramp_adc.toml` judges every row of the specification at the corners tt, ss_cold and ff_hot, with fixed-seed mismatch where a row asks for it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason and best figure. The limits are the specification's and are kept, unchanged, in `signoff/ramp_adc.limits.toml`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the seven leaf cells as xschem schematics and symbols |
| `spice/` | `ramp_adc.spice`, the analog top above the leaf cells |
| `rtl/` | `adc_ctrl.sv`, the controller, and `adc_ctrl_cosim.sv`, its wrapper for d_cosim |
| `benches/` | ngspice testbenches, one for each row |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, the controller's own Icarus testbench, and planted faults |
| `doc/` | design review table and design notes |
