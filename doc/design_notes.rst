Design notes
============

These are the design failures met while building the first cut, each with its cause and the fix. Figures come from ``signoff sim`` runs of the named bench at the named corner, on schematics with estimated wire loads.

Ramp path
---------

Ramp current against RAMP voltage at high VDDA
   The first mirror switched each unit's cascode gate between the cascode bias and VDDA. ``ramp_current`` gave 0.086% at ff_hot, and 0.158% with larger cascodes. Two effects added up: impact-ionisation current in the conducting cascode, which sees about 3 V drain to source with RAMP at 0.05 V, and gate-induced drain leakage in the seven off test cascodes. Each unit now has a fixed cascode with two narrow steering switches below it, one to RAMP and one to the dump node, which gives 0.023% at ff_hot.

Pedestal divided from VREF
   A 600 kOhm divider from VREF has about 10 kOhm of source resistance. With 20 pF this is only about three time constants in the 16 pedestal clocks, leaving roughly 0.8 mV, and it loads VREF by 2 uA through the source's 1 kOhm. This was worked out by hand, not simulated. VPED is now a tap at 2.13 kOhm on the 128 kOhm reference resistor. It is ratiometric, draws no extra current, and has about 2 kOhm of source resistance. ``ramp_reset`` shows the bottom plate settled and RAMP starting at -19.9 to -20.1 mV at all three corners.

Forced zero state without uic
   ``.ic`` alone on the bias core made the operating point fail to converge with the whole ramp path attached. ``bias_startup_zero`` uses ``.ic`` with ``uic``.

First time step with uic at ff_hot
   With ``uic`` and VREF at 1.2 V from t = 0, the first time step failed on node vref. In the start-up benches VREF and VIN rise with the supply.

Trapezoidal integration
   In private runs with trapezoidal integration the source currents rang by about 2%, which looked like an unsettled bias. Gear integration, set for every run in the configuration, removes it.

Test mode in vi_loop
   ``$&vector`` only sees the current plot, so the first version's switch to test mode errored and the test-mode margin was measured in normal mode. The mode is now copied into a shell variable right after ``op``.

Sign of the ramp current
   The ramp current is ``i(vhold)``, not its negative. The first version printed a negative variation, which a limit with a lone maximum must not accept.

Comparator path
---------------

Comparator dead at 0 V common mode, ss_cold
   With the input pair's bulk on its own source the tail sat at 0.86 V and the drains at 0.84 V, so the pair was in triode and COMP never tripped. The pair's bulk is now on VDDA, which raises Vsg, and the NMOS loads are longer with less gm.

Second-stage systematic offset
   Mirrors with L of 0.5 um gave -5 to -6.7 mV of systematic offset, because OUT2 trips near 0.5 V while the mirror diode sits near 2.2 V. With L of 1 um (NMOS) and 0.7 um (PMOS) it is -1.5 to -2.5 mV, and it cancels in the swap.

Clamp on the second stage
   A PMOS clamp from OUT2 to ground drew the whole mirror current (36.5 uA at 20 mV overdrive) and gave no gain in delay. It was removed.

Noise with wide loads
   NMOS loads in weak inversion gave 190 uV of input-referred noise. Longer loads with less gm (2u/3u) and a 1.5 mirror ratio into the second stage gave 131.8 uV at tt in ``comparator_noise``, and were faster too.

ngspice noise listing
   The per-device noise totals that ngspice lists were wrong for these models (4 mV against 64 uV integrated from the named output), so ``comparator_noise`` integrates only the named output and the named components that it prints.

Controller and d_cosim
----------------------

Ports wider than 32 bits
   ngspice 45's Icarus bridge passes no port wider than 32 bits. A single 42-bit output vector left every output at zero, and a 42-bit test module hung ngspice. The wrapper ``adc_ctrl_cosim`` now has one 5-bit input vector and two output vectors, ``controls[19:0]`` and ``counts[21:0]``.

Operating point with the reset open
   d_cosim holds every output at zero until its first input event, and the operating point sees that. With RAMP_RST low, RAMP floated and the operating point failed with every node NaN. The wrapper sends ramp_rst inverted and a dac_bridge with swapped levels inverts it back, so the operating point starts with the reset switch closed, as after a controller reset.

``$isunknown`` in Icarus 13
   Icarus 13 returns 1 from ``$isunknown`` on any concatenation, even a fully known one. The controller testbench checks for unknowns with ``(^{...}) === 1'bx`` instead.

Known simplifications
---------------------

The mirror input of ``ramp_source`` is one device with m=20 and the seven test units one device with m=7, so each group shares one mismatch draw. Mismatch runs of the ramp path will need the units written out one by one.

The zero constants of the controller are estimates (normal mode 20 counts, test mode 5). The test-mode code at 0.5 V is 53 at tt, as expected. In normal mode ``adc_power`` reads code 514 at 0.6 V at tt, where 512 is ideal, which mixes the slope error and the offset. Gain and offset are calibrated by the tester procedure, which is not built yet.
