# ramp_adc

ramp_adc is a 10-bit single-slope monitor ADC for a processor die in IHP SG13G2. It digitises on-chip supply and thermal-diode voltages from 0 to 1.2 V. The analog part runs from VDDA (3.0 to 3.6 V) on sg13_hv devices and the controller from VDDD (1.08 to 1.32 V) on sg13g2_stdcell, from -20 to 110 C. The bench supplies a 20 MHz clock and a 1.2 V reference.

A conversion is two half-conversions. In the first the ramp drives the comparator's positive input and VIN its negative one, and in the second the swap network exchanges them. The controller counts clocks from ramp release to the comparator trip in each half and averages the two counts, so the comparator's static offset, which enters the two halves with opposite signs, drops out. A test mode raises the ramp current eightfold (128 counts full scale) and reads both raw half counts, so a tester gets the slope and the comparator offset in microseconds. A six-bit trim of the ramp capacitor, chosen by the tester from two test-mode conversions, brings every part to 1024 to 1088 counts from 0 to 1.2 V, and the reference resistor mixes rppd with rhigh so that the slope hardly moves with temperature.

```
 VREF ─►[vi_opamp]─►(pass nmos)─ X ─[rppd 115k + rhigh 9.9k]─[rppd 2.1k]─ VSSA     bias_gen ─► op-amp and cascode bias
            ▲ (−)        │         │                          VPED (pedestal)
            └────────────┼─────────┘
                   [ramp_source] cascoded PMOS mirror 20:1, 1 unit (normal) or 8 units (test),
                         │ RAMP   steered to a dump node until RAMP_EN; a copy biases the comparator
                   [ramp_cap] 16.16 pF + 6-bit trim of 0.16 pF units, NMOS reset, bottom plate VSSA or VPED
                         │
 VIN ──────────────►[swap_network]═══►[comparator]──► COMP (VDDD) ──► adc_ctrl (SystemVerilog)
                         ▲                                                  │
                   [level_shifter] x11 ◄── SWAP RAMP_RST PED_EN RAMP_EN TEST TRIM5..0
```

## Results

Every figure below comes from one run of `signoff run signoff/ramp_adc.toml` (configuration ramp_adc, kind models) in the clean-clone run of `.ci/run` on commit fe3ba53, at the corners named in each column. The verdict of that run was SIGNOFF PASS. Wherever a bench holds the comparator or the swap network, as the block under test or as a load, they are simulated from their extracted layouts (Magic, capacitance only). Every other block is simulated from its schematic with estimated wire loads. The Source column says which is which for each row.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| test_ratio, test mode, whole converter with the controller in d_cosim | 1.88 to 2.12 | whole converter, drawn cells extracted | 1.970 | 2.026 | 1.981 |
| test_code_0v5, test mode, at the default trim code | 50 to 56 (tt) | whole converter, drawn cells extracted | 56 | | |
| residual_offset, mean +/- 3 sigma of 30 mismatch samples | +/- 1.5 mV | extracted comparator and swap network | 0.029 to 0.040 mV | | |
| raw_offset, mean +/- 3 sigma of the same samples (reported) | none | extracted comparator and swap network | -6.5 to 2.2 mV | | |
| comparator_noise, .noise estimate | 250 uV | extracted comparator and swap network | 105.7 uV | 92.7 uV | 123.5 uV |
| comparator_noise_stretch | 150 uV (stretch) | extracted comparator and swap network | met | met | met |
| ramp_linearity, normal mode, 0.05 to 1.2 V | 0.1% | schematic ramp path, extracted cells as load | 0.0003% | 0.0002% | 0.021% |
| loop_pm_normal | 60 deg | schematic loop, extracted cells as load | 84.4 | 84.6 | 83.5 |
| loop_pm_test | 60 deg | schematic loop, extracted cells as load | 84.4 | 84.6 | 83.5 |
| bias_startup, 10 us supply ramp | 10 us | schematic bias_gen, extracted comparator as load | 0.43 us | 0.46 us | 0.38 us |
| power, normal mode, 0.6 V, VDDA and VDDD | 0.8 mW (tt) | whole converter, drawn cells extracted; controller core on the kit's standard-cell SPICE | 0.400 mW | | |
| model_inl, trimmed part, 50% transition levels with the noise off, worst of the nominal offset and raw offsets 3 sigma either side | 1 LSB | model, tables from the same corner | 0.25 LSB | 0.20 LSB | 0.33 LSB |
| model_inl_stretch | 0.5 LSB (stretch) | model | met | met | met |
| model_dnl, the same three runs | 0.5 LSB | model | 0.04 LSB | 0.04 LSB | 0.03 LSB |
| model_agreement, test-mode code at 0.5 V at the default trim code, model less transistors | 2 codes | model and whole converter | 0 | 0 | 0 |
| ctrl_bench, failed checks of the controller testbench around the model | 0 | RTL in Icarus, ideal tables | 0 | | |
| ctrl_reset, unknown controller outputs after reset | 0 | RTL in Icarus | 0 | | |
| ctrl_setup_slack, ctrl_hold_slack, slow and fast Liberty corners, 5% derate | at least 0 ns | stock ORFS flow, routed | 4.71 ns, 0.12 ns | | |
| ctrl_route, detailed-route violations | 0 | stock ORFS flow | 0 | | |

The power figure is the sum of three parts. VDDA gives 0.334 mW and the VDDD interface (level-shifter inputs and the comparator output) 7 nW, both averaged over one whole conversion at 0.6 V with the controller in d_cosim. The controller core gives 0.066 mW: the synthesised adc_ctrl (396 cells of sg13g2_stdcell, 84 flops, the Liberty's wire loads) on the kit's transistor netlists, run for the last 14 of the 41 preparation clocks of a half, which hold its reset, pedestal and release steps, and its first 12 counting clocks. Its mean power in preparation (0.0640 mW) and in counting (0.0665 mW) is weighted by the clocks that the conversion spent in each, 92.9% of them counting. The two stretches run side by side; each starts from the flop states of a gate-level run of the same netlist and must end in that run's states (design notes, section Controller core on transistors). The first 27 preparation clocks, which only step a counter, are no longer run, and with four stretches over all 41 the core gave 0.0664 mW in the clean-clone run of b50083d.

test_code_0v5 is at the top of its limits. It was 55 before the comparator was redrawn, and the redrawn comparator's lag moved the 0.5 V test-mode conversion by one count. Its centre, 53, would need a slope about 4.6% lower at the default trim code, or a larger test-mode zero constant, which would clip a 0 V test-mode conversion at ff_hot.

The project adds rows of its own, from the design review. At each corner the `model` bench does what the tester does: it reads the slope from test-mode conversions at 0.2 and 0.8 V at the default code, chooses the code with `tester/trim.py`, converts 0, 0.3, 0.6, 0.9 and 1.2 V in normal mode at that code on the whole converter, and reads the comparator's lag at the trimmed part's own slope. It then builds the model of the trimmed part from block runs at that corner and holds it to those conversions. The `trim` bench does the trim and the full scale alone at the two range crossings.

| Row | Limit | Source | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| fs_counts, normal-mode counts from 0 to 1.2 V after trim | 1024 to 1088 | whole converter, drawn cells extracted | 1046 (code 26) | 1053.5 (code 3) | 1056 (code 59) |
| normal_agreement, normal-mode codes at 0, 0.3, 0.6, 0.9 and 1.2 V after trim, model less transistors | 1 code | model and whole converter | 0 | 0 | 0 |
| test_count_agreement, test-mode half counts at 0.2, 0.5 and 0.8 V, model less transistors | 1 count | model and whole converter | 0 | 0 | 1 |
| transition_noise, worst of five transitions, comparator, ramp and reset noise | 0.25 LSB | model, noise from .noise of the blocks | 0.127 LSB | 0.129 LSB | 0.144 LSB |
| model_inl_untrimmed, INL of an untrimmed part (code 24), the planted reset-switch fault's row | 1 LSB | model | | | 0.32 LSB |
| fs_counts_fast_cold, ff_hot at -20 C | 1024 to 1088 | whole converter, drawn cells extracted | | | 1065 (code 61) |
| fs_counts_slow_hot, ss_cold at 110 C | 1024 to 1088 | whole converter, drawn cells extracted | | 1070.5 (code 5) | |
| zero_input_clip_normal, clip_low of a normal-mode 0 V conversion after trim | 0 | whole converter, drawn cells extracted | 0 (code 6) | 0 (code 6) | 0 (code 7) |
| full_scale_clip, clip_high of a normal-mode 1.2 V conversion after trim | 0 | whole converter, drawn cells extracted | 0 (code 1052) | 0 (code 1060) | 0 (code 1063) |
| comparator_delay, mean lag of both swap states behind the static trip at the trimmed slope | 50 ns | extracted comparator and swap network | 27.4 ns (26.4 / 28.4) | 43.5 ns (38.4 / 48.7) | 26.0 ns (24.6 / 27.4) |
| comparator_delay_margin, the same with 10% margin | 45 ns (stretch) | extracted comparator and swap network | met | met | met |
| comparator_delay_spread, mean + 3 sigma of 30 samples at 22.7 V/ms | 50 ns | extracted comparator and swap network | 25.9 to 29.7 ns | | |
| comparator_delay_real_path, mean lag of both states with the real ramp source at code 24 | 50 ns | extracted comparator and swap network, schematic ramp path | 27.4 to 27.7 ns | 47.4 to 47.7 ns | 25.4 to 25.8 ns |
| residual_offset_real_path, mean trip of both states less VIN on the real path, lag included | +/- 1.5 mV | extracted comparator and swap network, schematic ramp path | 0.64 mV | 0.90 mV | 0.73 to 0.75 mV |
| source_impedance_shift, mean trip of both halves through 300 kOhm less through 1 kOhm, 0.3 V | +/- 0.5 clock | whole converter, drawn cells extracted | 0.35 (code +1) | | |
| gain_drift_cold, normal-mode slope at -20 C against 27 C | +/- 0.3% | analog top, drawn cells extracted | -0.206% | | |
| gain_drift_hot, normal-mode slope at 110 C against 27 C | +/- 0.3% | analog top, drawn cells extracted | -0.226% | | |
| test_unit_ratio, I_test / (8 I_normal) - 1, mean +/- 3 sigma of 30 samples | +/- 1% | schematic ramp path | -0.96 to 0.97% | | |
| residual_offset_nominal, slow ramp, no mismatch | +/- 1.5 mV | extracted comparator and swap network | 0.034 mV | 0.235 mV | 0.022 mV |
| zero_input_clip, clip_low of a test-mode 0 V conversion | 0 | whole converter, drawn cells extracted | 0 | 0 | 0 |
| level_shift_hardest, ss_cold with VDDA 3.6 V | 20 ns | schematic shifter, extracted swap network as load | | 1.54 ns | |
| level_shift_delay | 20 ns | schematic shifter, extracted swap network as load | 1.12 ns | 1.49 ns | 1.09 ns |
| bias_startup_slow, 10 ms supply ramp | 10 us | schematic bias_gen, extracted comparator as load | 0 | 0 | 0 |
| bias_startup_zero, from a forced zero-current state | 10 us | schematic bias_gen, extracted comparator as load | 1.73 us | 1.84 us | 1.70 us |
| reset_residue, start level after a clipped half less that after a short one | +/- 0.2 mV | analog top, schematic ramp path, drawn cells extracted | 0.00001 mV | 0 | -0.00075 mV |
| reset_residue_slow_hot, the same at ss_cold with the temperature at 110 C | +/- 0.2 mV | analog top, schematic ramp path, drawn cells extracted | | 0.00014 mV | |
| bottom_plate_low, during discharge | at least -100 mV | analog top, schematic ramp path, drawn cells extracted | -32.9 mV | -25.9 mV | -44.8 mV |

Untrimmed, the test-mode readings at the default code gave 1040 counts at tt, 1264 at ss_cold and 824 at ff_hot (816 at ff_hot and -20 C, 1248 at ss_cold and 110 C). The test-mode sums are quantised to 8 normal-mode counts, so the trimmed counts lie within about 31 counts of the aim of 1056. A figure of 0 for bias_startup_slow means that the bias currents were already within 1% of their final values when the supply reached its level. The datasheet, `doc/datasheet.rst`, gives the same figures with the pins, modes, timing, trim, linearity and the tester's accuracies. `signoff/pending` lists everything that is still open: the second, supply-referred input range.

The two drawn cells have configurations of kind analog of their own, and both ended in SIGNOFF PASS in the same CI run:

| Configuration | DRC, LVS | Area | Wiring | Own row | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| `signoff/comparator.toml` | clean, match | 2016.2 um2 | 96.7 fF | comparator_lag, mean of both states, at most 50 ns | 27.9 ns | 43.8 ns | 28.3 ns |
| `signoff/swap_network.toml` | clean, match | 39.4 um2 | 6.1 fF | swap_ron, at most 8 kOhm | 4.08 kOhm | 4.54 kOhm | 4.33 kOhm |

The comparator is placed by hand as cross quads about its input pair's axis, with one metal 4 spine per net at a fixed place, and its script stops the build if the centroids of any matched pair differ (design notes, section Comparator layout). comparator_lag ramps INP against INN and INN against INP in two copies of the comparator with an ideal 5.6 uA bias at 22.7 V/ms, and prints both states beside their mean (state B at ss_cold is 49.5 ns). The planted layout fault (one input-pair finger wired to the other device in its own place) builds, keeps the centroids and is caught by LVS.

![Comparator layout](doc/layout_comparator.png)
![Swap network layout](doc/layout_swap_network.png)

The two pictures are made from the built GDS by `make plots` (scripts/plot_layout.py).

Four planted faults, each a patch under `tests/faults/` that signoff applies to a copy, were caught in the same CI run:

| Fault | Row that must fail | Seen |
|---|---|---|
| Miller capacitor of vi_opamp ten times too small | loop_pm_normal | 40.3 deg at ff_hot |
| Reset switch placed from the thin-oxide symbol | model_inl_untrimmed | 5.45 LSB at ff_hot |
| One input-pair finger of the comparator layout wired to the other device | LVS of signoff/comparator.toml | input pair 30 and 50 um wide against 40 um |
| Controller reads the comparator without the XOR with swap | ctrl_bench | 413 failed checks |

## Commands

| Command | What it does |
|---|---|
| `make` | netlists the schematics, draws the comparator and the swap network with Magic, compiles the controller for ngspice's d_cosim, and runs one test-mode conversion of the whole converter at the typical corner, printing its counts and code |
| `make layout` | the two layouts alone, as .mag and .gds in `build/layout` |
| `make test` | the build, the project's pytest cases, `signoff run` on every configuration in `signoff/` side by side, each into its own log under `build/`, then those logs and the list of open items in `signoff/pending` |
| `make crossings` | each block's shortest bench at six range crossings that the sign-off corners leave out (outside CI, results in doc/design_notes.rst) |
| `make plots` | the layout pictures and the datasheet curves under `doc/`, the curves from the last `signoff run` of ramp_adc |
| `python3 -m tester RECORD OUTPUT` | the production tester's screen and calibration of one part (`tester/README.rst`) |

`.ci/run` installs what the build needs and calls `make test`. From a clean clone with an empty HOME on an 8-core machine it took 1714 s of wall time and 191 CPU-minutes (user and system) on commit fe3ba53, and ended with SIGNOFF PASS for all three configurations. That is within the aim of 30 minutes but over the team's budget of 150 CPU-minutes. The run on b50083d, with two helper simulations beside it, took 2120 s and 217 CPU-minutes. The same work on e62aeb0 took 1810 s and 201 CPU-minutes, and on e307c23, whose test-mode runs end earlier, 1728 s and 192 CPU-minutes with the same figures. The `model` bench takes more than half of the time: at each corner it runs eight conversions of the whole converter on transistors, the trim search's and the five normal-mode inputs that hold the model to the transistors, and a normal-mode conversion costs about 2.7 s of CPU for each microsecond simulated. Before these conversions were added the runs took 141 to 168 CPU-minutes (commits 0eb76e7 to b5333c3), depending on the machine's load. What was tried to make the conversions cheaper, and why it was not kept, is in the design notes (section Linearity, noise and calibration).

## Sign-off

The project needs `signoff`, the group's sign-off tool, on the PATH (it is installed with the machine image, not by this project). `signoff run signoff/ramp_adc.toml` judges every row of the specification at the corners tt, ss_cold and ff_hot, with fixed-seed mismatch where a row asks for it. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands in `signoff/pending` with its reason and best figure. The limits are the specification's and are kept, unchanged, in `signoff/ramp_adc.limits.toml`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | the seven leaf cells as xschem schematics and symbols |
| `layout/` | Magic Tcl scripts of the comparator and the swap network |
| `spice/` | `ramp_adc.spice`, the analog top above the leaf cells |
| `rtl/` | `adc_ctrl.sv`, the controller, and `adc_ctrl_cosim.sv`, its wrapper for d_cosim |
| `benches/` | ngspice testbenches, one for each row |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `crossings/` | the configuration of the range-crossing runs |
| `scripts/` | the plot scripts for the documents, and the controller's synthesis script and gate-to-SPICE converter that adc_power uses |
| `model/` | the real-number model `ramp_adc_model.sv`, its sweep testbench, the `model` bench that trims the part on transistors, characterises the blocks, runs the model and holds it to the transistors, and `ramp_noise.py`, which integrates the ramp's current noise |
| `tester/` | the production tester's procedure, its record format, the trim choice and the INL/DNL code |
| `flow/` | the controller through the stock OpenROAD flow (`ctrl_flow`) |
| `tests/` | pytest cases and their inputs in `tests/cases/`, the controller's Icarus testbench and reset test, and planted faults |
| `doc/` | datasheet, design review table and design notes |
