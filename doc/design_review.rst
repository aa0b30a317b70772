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
     - ``adc_test`` converts 0 V and prints both half counts and the clip flags (own row ``zero_input_clip``), and ``ramp_reset`` prints the start level (about -20 mV). ``model_inl`` and ``model_dnl`` at every corner are the worst of the nominal offset and raw offsets of +7.5 and -7.5 mV, which cover the 3-sigma raw offset.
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
     - ``model_inl`` at every corner, and the planted circuit fault (the reset switch on the thin-oxide device), which takes ``model_inl`` to 5.75 LSB at ff_hot in the faults check of the CI run of commit 000d211.
   * - R7
     - Power left out the controller core.
     - minor
     - ``adc_power`` runs the synthesised controller on the kit's standard-cell SPICE beside the converter run, in four segments of whole clocks, and adds its power weighted by phase.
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
     - A slope trim set by the tester, planned once every row of the specification stands.
     - ``fs_counts`` from two whole-converter normal-mode conversions at every corner. It stays in ``signoff/pending`` with its figure until the trim exists.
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
