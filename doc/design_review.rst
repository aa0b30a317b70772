Design review
=============

The plan was read by reviewers who had no part in it, working concrete cases by hand against the requirement and the kit's model files. A second reading of the revised plan added three cases (R10 to R12). Each finding below gives the failing case, how serious it is, what was changed, and the row or run of this project that covers it. Rows are named as in ``signoff/ramp_adc.toml`` and its locked limits. Where a cover is not built yet, the entry says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Swapping cancels the static offset but not the mean decision delay. Both halves ramp upwards, so at the normal slope a 40 to 135 ns delay moves the average trip by 0.8 to 3.2 mV, beyond the 1.5 mV residual limit.
     - serious
     - Residual offset is measured on a slow ramp (0.5 mV/us). The comparator's mean delay at the normal slope is held to 50 ns and printed. The delay appears in the code as a fixed offset that the zero constant removes.
     - ``residual_offset`` (30 fixed-seed samples at tt), ``comparator_delay`` (own row, every corner). The ``model`` bench reads the lag of each swap state against common mode and slope at every corner, and ``model_inl`` uses it.
   * - R2
     - Near 0 V one half always clipped. RAMP was reset to VSSA, so with a few millivolts of raw offset one half read tripped at release and the code followed (VIN + Vos)/2, giving DNL of +1 LSB and INL up to 2.5 LSB at the low end.
     - serious
     - RAMP starts about 20 mV below ground. During reset the capacitor's bottom plate is taken to VPED and it returns to VSSA before the ramp is released. The controller subtracts a zero constant for each mode and saturates the code at zero.
     - ``adc_test`` converts 0 V and prints both half counts and the clip flags (own row ``zero_input_clip``), and ``ramp_reset`` prints the start level (about -20 mV). ``model_inl`` and ``model_dnl`` at every corner are the worst of the nominal offset and the raw offset moved 3 sigma either way (R25).
   * - R3
     - The level shifter's hardest case is slow silicon at -20 C with VDDA 3.6 V and VDDD 1.08 V, where the latch PMOS is strongest against the weakest pull-down. No locked corner has that crossing, and a dead shifter stops the whole converter.
     - serious
     - The shifter is sized at that crossing and kept there in CI.
     - ``level_shift_hardest`` (ss_cold with VDDA 3.6 V), ``level_shift_delay`` (every corner).
   * - R4
     - A 2 kOhm reset switch leaks about 1.6 nA at ff_hot, and the leakage changes by 0.085% of the ramp current over the ramp's range.
     - serious at ff_hot
     - No ramp current flows through the switch, so it is sized for discharge alone, about 4 kOhm with a 1 um channel.
     - ``ramp_linearity`` at every corner, with the off switch, swap network and comparator on RAMP.
   * - R5
     - With both halves released on the same clock phase, quantisation alone could move the test ratio by 0.076 of the 0.12 allowed at ff_hot.
     - minor
     - The second half is released on the falling edge, so the two counts quantise half a count apart.
     - ``test_ratio`` at every corner.
   * - R6
     - A model with scalar slope, delay, offset and noise has zero INL whatever the transistors do.
     - serious (verification)
     - The model takes tables from block runs at the corner.
     - ``model_inl`` at every corner, and the planted circuit fault (the reset switch on the thin-oxide device), judged on ``model_inl_untrimmed`` at ff_hot since R22 (5.45 LSB in the faults check of the clean-clone CI run of fe3ba53).
   * - R7
     - Power left out the controller core.
     - minor
     - ``adc_power`` runs the synthesised controller on the kit's standard-cell SPICE beside the converter run, over the last 14 preparation clocks of a half and its first 12 counting clocks, and adds its power weighted by phase.
     - ``power`` in the clean-clone CI run of commit b1c0c1a: 0.367 mW at tt, of which 0.061 mW in the controller core.
   * - R8
     - The CI time budget undercounted the power run and the planted faults.
     - minor
     - Budget recounted to about 90 CPU-minutes.
     - CI wall time, recorded in the README.
   * - R9
     - Full-scale counts ignored the resistor's temperature coefficient (844 at ff_hot, 1230 at ss_cold).
     - minor
     - Numbers corrected. The windows of 1536 and 192 clocks still hold.
     - ``adc_test`` half counts at every corner.
   * - R10
     - With RAMP held at 0 V in reset, a comparator whose trip point lies above 0 V reads tripped during reset. It needs tens of nanoseconds to recover after release, and the synchroniser two clocks more, so the half ended at count zero with clip_low set.
     - serious
     - The ramp current has its own steering control (RAMP_EN). The reset switch opens and the bottom plate drops to VSSA eight clocks before the current is steered onto RAMP, and counting and trip detection start at that steering edge, in both modes.
     - ``adc_test`` 0 V conversion (own row ``zero_input_clip``). The comparator's systematic offset of about -2 mV (``swap_offset`` raw_mv at every corner) puts the first half's trip point below 0 V, so this conversion is the failing case itself.
   * - R11
     - The VPED divider had to carry the capacitor's discharge current, pulling the bottom plate to about -0.6 V (forward-biasing switch junctions), or with a weak divider leaving an input-dependent residue after reset.
     - serious
     - The bottom plate stays at VSSA while RAMP discharges and moves to VPED only for the last 16 clocks of reset, with the reset switch still closed. The source resistance of VPED is part of the settling budget.
     - ``ramp_reset`` (own rows ``reset_residue`` and ``bottom_plate_low``).
   * - R12
     - A 10 us supply ramp can start the beta multiplier through gate capacitance alone, so the start-up bench did not prove the start-up branch works.
     - serious
     - Start-up is also run from a 10 ms supply ramp and from a forced zero-current state at full VDDA, at every corner.
     - ``bias_startup``, ``bias_startup_slow``, ``bias_startup_zero`` at every corner.

The reviewers also checked and found sound the pass device's headroom at ss_cold, the count windows, the noise budget (227 uV against 290 uV), the INL shares, the XOR and synchroniser sequence, the loop pole at the reference node, and the resistor's flicker noise.

Review of the first cut
-----------------------

The first cut was read again at netlist level against the requirement and its own sign-off results, and its benches were run at range crossings that the sign-off corners leave out. Five cases followed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - At ss, 110 C, VDDA 3.0 V with wcs passives the RAMP start level after a clipped half was 0.278 mV above that after a short half, against the project's 0.2 mV. The 0.8/1 um reset switch had about nine time constants in its 32 closed clocks.
     - serious
     - Reset switch 1.6/1 um (0.00012 mV there). The bottom-plate switch was widened to 20 um so the bottom plate stays above -100 mV with the faster discharge.
     - ``reset_residue_slow_hot`` (ss_cold at 110 C), ``reset_residue`` and ``bottom_plate_low`` at every corner, ``ramp_linearity`` at ff_hot.
   * - R14
     - Test mode did not predict the normal slope. I_test / (8 I_normal) had sigma 0.71% in 30 samples at tt, with the mirror input and the test units each sharing one mismatch draw.
     - serious
     - Every mirror unit is its own instance, sized for the ratio. The tester calibrates gain and zero from two normal-mode conversions and uses test mode as a screen.
     - ``test_unit_ratio`` (30 fixed-seed samples at tt, mean +/- 3 sigma), and the tester procedure's cases (``tests/test_tester.py``), among them a slope error of two and a normal slope that disagrees with eight times the test slope.
   * - R15
     - Fewer than 1024 codes at fast corners. The nominal slope is fixed by the test-mode code at 0.5 V, so 1.2 V takes about 848 counts at ff_hot.
     - serious (resolution)
     - A six-bit slope trim on the ramp capacitor, chosen by the tester from two test-mode conversions at the default code (R19).
     - ``fs_counts`` from the ``model`` bench, which measures, trims and then converts 0 and 1.2 V (and three inputs between) in normal mode on the whole converter at every corner.
   * - R16
     - Normal-mode inputs from 0 to 4 mV read code 0 at ff_hot with clip_low low, because the zero constant equalled the typical 0 V average.
     - serious
     - clip_low is raised whenever the average does not exceed the zero constant, and the constants (14 normal, 3 test) lie below the fastest corner's 0 V averages.
     - ``zero_input_clip_normal`` (normal-mode 0 V conversion at every corner), ``zero_input_clip``, ``test_code_0v5`` and the controller's testbench cases at and just above the constants.
   * - R17
     - The comparator delay figure under-read the lag. It assumed a fixed delay, while the lag grows with slope, so at ss_cold it gave 34.1 ns where the lag behind the static trip was 37.7 ns (33.6 ns in one swap state and 41.8 ns in the other).
     - moderate (verification)
     - Lag is read against the static trip of each swap state at the slow, normal and test slopes, with VIN and the slopes as parameters for sweeps. On the drawn comparator the lag rose to 51.9 ns at ss_cold, so its tail and second stage were strengthened (45.7 ns).
     - ``comparator_delay`` (mean lag at the normal slope, every corner), ``residual_offset_nominal`` (slow-ramp residual at every corner beside the 30-sample ``residual_offset`` at tt).

Review of the specification as built
-------------------------------------

Once every row of the specification stood (commit eb14ef5), the converter was read again at netlist, layout and bench level, with single-bench runs outside CI and whole-converter conversions at -20, 27 and 110 C. The four cases below are those of the reference, the trim and the comparator. The review's other findings, on the linearity rows, the model's normal-mode gain, the calibration and the second input range, are not fixed yet and will join this table with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R18
     - The slope drifted with temperature, because the slope is VREF / (20 R C) and rppd has about +170 ppm/K. A typical part resolved 1021 counts from 0 to 1.2 V at -20 C and 1046.5 at 110 C, so after a calibration at 27 C a 1.2 V input read about 7 codes low when cold and 17 codes high when hot.
     - serious (accuracy over temperature)
     - RREF is 115.2 kOhm of rppd in series with 9.9 kOhm of rhigh, whose temperature coefficient is about -2300 ppm/K. The string is sized for the least drift from -20 to 110 C about 27 C with the second-order terms counted.
     - ``gain_drift_cold`` and ``gain_drift_hot``, the normal-mode slope at tt at -20 and 110 C against 27 C from one transistor run, within +/- 0.3% (-0.206% and -0.226% in the clean-clone run of ``.ci/run`` on c8f306c).
   * - R19
     - The untrimmed resolution spread over the specified ranges was wider than the sign-off corners showed: 827.5 counts at ff with bcs passives, -20 C and 3.6 V, and 1266 at ss with wcs passives, 110 C and 3.0 V. It widens R15.
     - serious (resolution)
     - A six-bit slope trim on the ramp capacitor (R15), whose range takes every untrimmed part from 827.5 to 1266 counts into a window of 1024 to 1088 counts with steps of about 0.8%.
     - ``fs_counts`` after trim at tt, ss_cold and ff_hot, ``fs_counts_fast_cold`` (ff_hot at -20 C) and ``fs_counts_slow_hot`` (ss_cold at 110 C), from the ``model`` bench at the three corners and the ``trim`` bench at the two crossings (1046, 1053.5, 1056, 1065 and 1070.5 counts in the same run, and again in the clean-clone run of fe3ba53).
   * - R20
     - ``comparator_delay`` was judged at the typical slope at every corner. At ss_cold's own, slower slope the mean lag was 48.4 ns and one swap state 54.8 ns, against the project's 50 ns. The comparator's bias from bias_gen varied from 3.84 to 7.06 uA over the corners, and a schematic comment gave the tail as 15 uA where it was 11.5 uA at ss_cold.
     - serious (the row passed only because of its bench's slope)
     - The comparator is biased from a copy of the reference current (5.8 uA at tt, tail 17.4 uA, 15.5 uA at ss_cold). The ``trim`` bench, and since R23 the ``model`` bench, reads the lag at the trimmed part's own slope and prints both swap states. M13, the PMOS of the level-down stage that state B waits on, is 6 um wide in the hand-drawn layout (R21).
     - ``comparator_delay`` at each corner's own trimmed slope (27.4, 43.5 and 26.0 ns in the same run, state B 48.7 ns at ss_cold), ``comparator_delay_margin`` (stretch, 45 ns), ``comparator_delay_spread`` (30 samples at tt) and ``comparator_lag`` of the drawn cell with both inputs ramped in turn.
   * - R21
     - The drawn comparator's first-stage outputs were routed unequally and long (N1 24.6 fF, P1 29.0 fF, 4.96 fF between them), because its script sorted nets onto spines by their mean position. Its ports were minimum Metal4 pads inside the cell, the NWell reached the cell edge, and nothing checked the common centroids, so rows rewritten AABB still passed LVS.
     - serious (lag margin and reuse in a top level)
     - The comparator is placed by hand as cross quads about the input pair's axis, with one metal 4 spine per net at a fixed offset, N1 and P1 mirrored with an empty track between them, and M11/M12 between the loads (N1 20.9 fF, P1 20.6 fF, 3.33 fF between them). Ports are 1.2 x 1.2 um pads on the cell's edge, the outline is 1 um outside every well, and the script stops the build if the centroids of any matched pair differ. M13 was widened to 6 um, which the old layout had no room for.
     - DRC, LVS and ``comparator_lag`` (both swap states, mean at most 50 ns) in ``signoff/comparator.toml``, the layout script's centroid check, and the planted layout fault, which LVS must still catch.
   * - R22
     - The model's INL and DNL mostly measured the noise of the sweep. One noisy conversion a sixteenth of an LSB gave DNL 0.256 LSB at tt against 0.058 with the noise off, and one stray sample could turn a partly swept code into a judged one and move the end-point line.
     - serious (the linearity figures did not mean what they said)
     - Transition levels are the 50% points of IEEE Std 1241, taken from a sweep with the model's noise off, where every conversion at a step gives the same code. Only codes whose two transitions lie inside the sweep are judged. The model runs at the trim code that the trim search chose for the corner. Transition noise is a figure of its own (R27).
     - ``model_inl`` and ``model_dnl`` at every corner (0.25, 0.20 and 0.33 LSB, and 0.04, 0.04 and 0.03 LSB at tt, ss_cold and ff_hot in the clean-clone run of ``.ci/run`` on fe3ba53). ``model_inl_stretch`` is now met at every corner.
   * - R23
     - Nothing judged the model's normal-mode gain. Doubling the normal-mode current in the tt tables gave 511 codes at 1.2 V against 1034 on transistors, and every model row passed.
     - serious (the model could be wrong where it is used)
     - The ``model`` bench converts 0, 0.3, 0.6, 0.9 and 1.2 V in normal mode on transistors at the trimmed code and holds the model's codes to them, and its test-mode half counts at 0.2, 0.5 and 0.8 V to the transistors' at the default code.
     - ``normal_agreement`` (at most 1 code) and ``test_count_agreement`` (at most 1 count) at every corner, and a pytest case in which a model with a doubled normal-mode current fails the agreement by more than one code.
   * - R24
     - The linearity code could not see a code out of order. Codes 4 and 5 swapped over their whole width gave INL 0 and DNL 0.
     - serious (a swapped edge passed)
     - ``tester/linearity.py`` rejects a record in which a code lies more than one code below the highest code before it, a code's samples are split by another code's whole run or by a run of at least four samples, or a code first appears after a higher one.
     - pytest cases for each of the three, beside a dither of one code about a transition that must still pass.
   * - R25
     - The raw-offset cover of the model's linearity runs was a flat 7.5 mV from the tt samples, used at every corner with the lag and capacitance tables left nominal. At ff_hot the nominal offset is -2.5 mV, so -3 sigma was outside the cover.
     - moderate
     - Each corner's own offset table is shifted by +/- 3 sigma of the raw offset (sigma 1.72 mV from the 30-sample ``swap_offset`` run at tt), in opposite directions in the two swap states.
     - ``model_inl`` and ``model_dnl`` are the worst of the nominal and the two shifted runs at every corner.
   * - R26
     - The tester took its zero from the half-count sum but applied it to the rounded code, so the calibrated error moved by about half an LSB for 0.23 mV of offset. The test-mode ratio used the nominal input spacing.
     - serious (calibration accuracy claimed, not shown)
     - The controller gives the result at half-count resolution (``code_fine``). The tester chooses the trim code from the test-mode conversions at the default code, then calibrates gain and zero on the half-count sum at that code, and the test-mode ratio uses the recorded inputs.
     - ``tests/test_calibration_model.py`` calibrates records made by the model at comparator offsets from -0.5 to +0.5 count and bounds the calibrated error at the sum's transitions from 0.01 to 1.19 V at 0.5 LSB, and the tester's record cases.
   * - R27
     - Only the comparator's noise was in the model, and the transition noise of a quarter LSB that the specification states had no row.
     - moderate
     - The model's noise per decision is the comparator's .noise figure, the reset kT/C, and the ramp current's own noise from .noise of the ramp source integrated over the time to the trip. The ramp's part is mostly 1/f and is drawn once for both halves.
     - ``transition_noise`` at every corner, from the steepness of five transitions across the range on the model with every source on, at most 0.25 LSB.
   * - R28
     - The comparator benches drove RAMP from an ideal source through 1 kOhm, which pulls kickback back within about 20 ns, and VIN always came through 1 kOhm.
     - moderate (bench realism)
     - ``ramp_path`` runs the comparator on the real path, the ramp source charging the ramp capacitor at code 24 through the swap network, and reads the trip level and lag of each swap state beside the ideal ramp's at the same slope. ``source_impedance`` converts 0.3 V on the whole converter through 1 kOhm and through 300 kOhm, the largest source impedance the datasheet states. On the real path the lag and trip agreed with the ideal ramp's within 0.4 ns and 5 uV at tt, and the kickback left on RAMP was about 30 uV.
     - ``comparator_delay_real_path`` and ``residual_offset_real_path`` at every corner, and ``source_impedance_shift`` at tt (half an LSB at most).
