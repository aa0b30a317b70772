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

Every figure below comes from one run of `signoff run signoff/ramp_adc.toml` (configuration ramp_adc, kind models) on commit d48d242, at the corners named in each column. All are on schematics with estimated wire loads. The comparator and swap network are not drawn yet, so no figure comes from an extracted layout.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| test_ratio, test mode, whole converter with the controller in d_cosim | 1.88 to 2.12 | 2.016 | 1.974 | 1.963 |
| test_code_0v5, test mode | 50 to 56 (tt) | 53 | | |
| residual_offset, mean +/- 3 sigma of 30 mismatch samples | +/- 1.5 mV | 0.030 to 0.039 mV | | |
| raw_offset, mean +/- 3 sigma of the same samples (reported) | none | -7.8 to 3.3 mV | | |
| comparator_noise, .noise estimate | 250 uV | 131.8 uV | 116.5 uV | 152.3 uV |
| comparator_noise_stretch | 150 uV (stretch) | met | met | missed |
| ramp_linearity, normal mode, 0.05 to 1.2 V | 0.1% | 0.0003% | 0.00002% | 0.023% |
| loop_pm_normal | 60 deg | 84.4 | 84.6 | 83.5 |
| loop_pm_test | 60 deg | 84.4 | 84.6 | 83.5 |
| bias_startup, 10 us supply ramp | 10 us | 0.42 us | 0.45 us | 0.38 us |
| power, normal mode, 0.6 V, VDDA and VDDD | 0.8 mW (tt) | 0.232 mW | | |
| model_inl, model_dnl, model_agreement | 1 LSB, 0.5 LSB, 2 codes | not built | | |
| ctrl_bench, ctrl_reset, ctrl_setup_slack, ctrl_hold_slack, ctrl_route | | not built | | |

The project adds rows of its own, from the design review and its second reading:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| level_shift_hardest, ss_cold with VDDA 3.6 V | 20 ns | | 1.55 ns | |
| level_shift_delay | 20 ns | 1.13 ns | 1.50 ns | 1.09 ns |
| comparator_delay, mean at the normal slope | 50 ns | 27.6 ns | 34.1 ns | 24.7 ns |
| bias_startup_slow, 10 ms supply ramp | 10 us | 0 | 0 | 0 |
| bias_startup_zero, from a forced zero-current state | 10 us | 0.30 us | 0.48 us | 0.20 us |
| reset_residue, start level after a clipped half less that after a short one | +/- 0.2 mV | 0.0009 mV | 0.0012 mV | 0.0020 mV |
| bottom_plate_low, during discharge | at least -100 mV | -35 mV | -26 mV | -52 mV |
| zero_input_clip, clip_low when converting 0 V | 0 | 0 | 0 | 0 |

A figure of 0 for bias_startup_slow means that the bias currents were already within 1% of their final values when the supply reached its level. The verdict of that run was SIGNOFF OPEN, with every failing item on the pending list (the model and the controller's flow are not built). `signoff/pending` lists everything that is still open.

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, compiles the controller for ngspice's d_cosim, and runs one test-mode conversion of the whole converter at the typical corner, printing its counts and code |
| `make test` | the above, the project's pytest cases, `signoff run` on every configuration in `signoff/`, then the list of open items in `signoff/pending` |

`.ci/run` installs what the build needs and calls `make test`. On commit d48d242 it took 126 s of wall time on an 8-core machine.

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
