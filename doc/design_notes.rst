Design notes
============

These are the design failures met while building the first cut, each with its cause and the fix. Figures come from ``signoff sim`` runs of the named bench at the named corner, on schematics with estimated wire loads.

Ramp path
---------

Ramp current against RAMP voltage at high VDDA
   The first mirror switched each unit's cascode gate between the cascode bias and VDDA. ``ramp_current`` gave 0.086% at ff_hot, and 0.158% with larger cascodes. Two effects added up: impact-ionisation current in the conducting cascode, which sees about 3 V drain to source with RAMP at 0.05 V, and gate-induced drain leakage in the seven off test cascodes. Each unit now has a fixed cascode with two narrow steering switches below it, one to RAMP and one to the dump node, which gives 0.023% at ff_hot.

Test-mode unit ratio
   Test mode is only useful to a tester if eight units predict one. With every mirror unit written out as its own instance at the first cut's 4u/8u, 30 samples of ``ramp_ratio`` at tt gave I_test / (8 I_normal) - 1 from -2.30% to +2.29% (mean +/- 3 sigma, sigma 0.764%). The grouped m=20 and m=7 devices of the first cut had given about the same spread, because the kit scales the mismatch of m= copies by 1/sqrt(m). Each unit is now two 7u/10u devices in series, since the kit's models stop at L = 10 um, which lowers gm/Id as well as adding area. The same run gives -0.684% to +0.742% (sigma 0.238%), and -0.766% to +0.833% at ss_cold. The stacks leave the pass device 0.765 V from drain to source at ss_cold with wcs passives (0.144 V needed) and the input cascode 0.725 V (0.142 V needed). The gate area on the mirror's diode node grew to about 3900 um2, which the loop does not see because that node lies outside it.

Reset residue in slow silicon when hot
   With the 0.8/1 um reset switch, ``ramp_reset`` at ss_cold with the temperature at 110 C (VDDA 3.0 V, wcs passives) started the ramp 0.278 mV higher after a clipped half than after a short one. The switch gets only about nine time constants in its 32 closed clocks there. It is now 1.6/1 um (about 2 kOhm), which gives 0.00012 mV at that crossing and leaves ``ramp_current`` at ff_hot at 0.0236%, so the off switch's leakage is still no part of the linearity figure. The faster discharge doubles the peak current through the bottom-plate switch, and the bottom plate fell to -85.8 mV at ff_hot against the -100 mV row. The bottom-plate switch is now 20 um wide (100 Ohm), which gives -43.8 mV at ff_hot and -45.9 mV at ff_hot with the temperature at -20 C.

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

Range crossings
---------------

The sign-off corners are slow and cold at low supply, and fast and hot at high supply. The crossings below are the other ends of the specification's ranges, run once outside CI with ``make crossings`` on commit b6e163e. It runs each block's shortest bench through ``crossings/ramp_adc_crossings.toml``, which is the project's configuration with six more corners. VDDD is 1.08 V with slow silicon or a 3.0 V VDDA, and 1.32 V otherwise. The comparator and the swap network were simulated from their extracted layouts and every other block from its schematic. Every row held at every crossing, the noise stretch target too.

.. list-table::
   :header-rows: 1

   * - Bench (block), figure
     - ss, -20 C, 3.6 V, wcs
     - ss, 110 C, 3.0 V, wcs
     - ff, 110 C, 3.0 V, bcs
     - ff, -20 C, 3.6 V, bcs
     - ff, 110 C, 3.6 V, wcs
     - ss, -20 C, 3.0 V, bcs
   * - bias_startup (bias_gen), settle_us
     - 0.47
     - 0.33
     - 0.37
     - 0.52
     - 0.37
     - 0.49
   * - vi_loop (vi_opamp), pm_normal_deg and pm_test_deg
     - 85.1
     - 84.0
     - 83.2
     - 84.5
     - 84.7
     - 83.5
   * - ramp_current (ramp_source), variation_pct
     - 0.00001
     - 0.0018
     - 0.0118
     - 0.0028
     - 0.0264
     - 0.00001
   * - ramp_reset (ramp_cap), reset_residue_mv
     - 0
     - 0.00013
     - 0
     - 0
     - 0
     - 0
   * - ramp_reset (ramp_cap), bottom_plate_low_mv
     - -30.9
     - -25.2
     - -42.8
     - -45.9
     - -30.8
     - -37.4
   * - swap_offset (swap_network, comparator), residual_mv
     - 0.230
     - 0.054
     - 0.022
     - 0.019
     - 0.021
     - 0.250
   * - swap_offset, delay_ns
     - 45.1
     - 36.9
     - 24.0
     - 23.0
     - 27.7
     - 44.7
   * - comparator_noise (comparator), vn_uv
     - 83.4
     - 116.3
     - 117.4
     - 85.4
     - 113.7
     - 85.9
   * - level_shift (level_shifter), delay_ns
     - 1.54
     - 2.05
     - 1.42
     - 0.73
     - 1.13
     - 1.43

ramp_reset also ran with the temperature at 110 C at every crossing (worst residue 0.00013 mV, lowest bottom plate -43.8 mV), and level_shift with VDDA at 3.6 V (worst 2.06 ns). An earlier pass of these runs with the comparator on its first-cut schematic gave the same verdicts. The residual is largest in slow silicon when cold, where the comparator lags the slow ramp by about 0.5 us.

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

Comparator lag read from a fixed-delay formula
   ``swap_offset`` first took the delay as the shift of the trip between the slow and the normal ramp divided by the slope step. That assumes a fixed delay, but the comparator acts like a gain-bandwidth-limited integrator whose lag in volts grows with slope, so at ss_cold it read 34.1 ns. The bench now finds the static trip of each swap state with a .dc sweep in 10 uV steps and reads the lag of each ramp behind it. At ss_cold the lag is 33.6 ns (state A) and 41.8 ns (state B) at the normal slope, mean 37.7 ns, 18.4 and 23.6 ns at the test-mode slope, and 351 and 422 ns on the slow ramp, where it adds about 0.2 mV to the residual. The ramps of the normal and test slopes start 100 mV below VIN, so the comparator leaves saturation as it does in a conversion. VIN and the three slopes are parameters (``--at vin_level=0.05,1.15`` moved the mean lag at tt from 25.0 to 25.9 ns).

Static residual
   In a .dc sweep the swap switches carry no current and the two swap states are exact mirror images, so the residual of the static trips is zero to rounding with or without mismatch. It says nothing and is not printed. The residual is taken from the slow ramp, as the specification asks.

Control variables across analyses
   Each ngspice analysis opens a new plot, and ``$&`` only sees the current one. ``swap_offset`` keeps the levels and the static trips as shell variables, and takes VIN and the slopes from ``.csparam`` so that one parameter sets both the stimulus and the arithmetic.

Comparator lag on the drawn layout
   The first floorplan of the comparator gave about 90 ns of lag at ss_cold on its extracted netlist, because OUT2 and OUT3 ran long wires and each fF on OUT2 costs about 1.5 ns there. The second stage and the output inverters now stand in PMOS-over-NMOS columns on one narrow channel. That layout still gave a mean lag of 51.9 ns at ss_cold in ``swap_offset`` (57.1 ns in state B) against the project's 50 ns, where the schematic with estimated wire loads had given 37.7 ns. Each input finger has its own drain diffusion, and N1 and P1 carry 24 to 29 fF of wiring. Private runs of the extracted netlist with scaled devices at ss_cold gave 49.0 ns with the second stage twice as wide, 48.4 ns with a 15 uA tail and 45.2 ns with both, while a cross pair at 0.8 of the diodes slowed it to 57.8 ns and one at 0.5 to 53.0 ns. The tail mirror is now two 6u/2u devices (15 uA) and the second stage is twice as wide, which gives 45.7 ns at ss_cold on the redrawn layout, with 22.9 ns at ff_hot and 29.5 ns at tt. The common-mode ends held (45.0 ns with VIN at 0 V and 45.6 ns at 1.2 V, ss_cold).

DC sweeps on the extracted comparator
   At ss_cold some points of the static-trip sweeps failed to converge at reltol=1e-4 on the extracted comparator, fell back to a transient operating point and gave a false trip. The sweeps in ``swap_offset`` and ``comparator_lag`` run at ngspice's default reltol of 1e-3 and the transients at 1e-4. At tt both settings give the same trip.

Switch noise on the extracted swap network
   ``comparator_noise`` used to print the on switches' share by their schematic names, to catch the negative thermal noise that the kit can give a fully-on switch. Magic numbers the extracted devices, so those names are gone and the print was dropped. A private copy of the bench with the extracted names (devices x2, x3, x4 and x6, the four on switches in state A) gave 53.3, 44.8 and 66.9 uV at tt, ss_cold and ff_hot, all positive, with the comparator still on its schematic.

ngspice noise listing
   The per-device noise totals that ngspice lists were wrong for these models (4 mV against 64 uV integrated from the named output), so ``comparator_noise`` integrates only the named output and the named components that it prints.

Real-number model
-----------------

RAMP capacitance from .ac points
   The first ``model`` deck read C(V) from an .ac analysis at 100 kHz at each RAMP level. ngspice solves the operating point afresh for every .ac, with gmin stepping on the whole ramp path, so each point took about 0.8 s and 900 points took 12 minutes at tt. The deck now ramps RAMP at 1 V/us and takes C(V) as the source current less the DC ramp current, divided by the rate. At tt both ways agree within 1 fF (20.209 pF at 0 V, 20.205 pF at 0.4 V, 20.236 pF at the trip), and the ramped way takes 37 s for both swap states.

Settling at the start of each rise
   The first 30 mV of each rise read 13.8 and 20.55 pF, because the mirror's internal nodes settle after the corner of the drive. The rises start at -0.1 V and are read from -0.04 V.

String tests in ngspice loops
   ``if $mode eq test`` inside ``foreach mode normal test`` was never true, so the first deck measured normal-mode current twice and labelled one copy test mode. The loops now run over numbers and test them with ``=``.

Capacitance near the trip
   C(V) is flat to 5 fF far below the trip, and rises by about 30 fF within 0.2 V of VIN, where the comparator's input pair nears balance. Every conversion crosses that rise at its own end, so it shifts the codes by the same amount, except below about 0.2 V, where the ramp starts inside it. That gives the model's INL its bow of about 0.2 LSB at the bottom of the range at tt.

DNL resolution of the sweep
   With 8 input steps to an LSB the model's DNL read 0.38 LSB at tt. Looking at the codes one by one showed it was the sweep's own resolution (each transition is placed to within one step) plus the model's noise. At 16 steps it reads 0.26 LSB. Sweeps of the model take about 85 s for the 16,385 conversions of one corner.

A planted fault that the mirror shrugs off
   The first candidate for the planted ramp-path fault was the normal unit's cascode gate on a wrong bias. In ``ramp_current`` at tt with that gate on VSSA, on the mirror gate or on RUN_B, the current varied by 0.0005%, 0.004% and 0.0005% over 0.05 to 1.2 V. The two 7u/10u devices in series hold the current on their own, so the INL did not move. The planted fault is now the reset switch placed from the thin-oxide symbol. In ``ramp_current`` that gave 0.0656% at tt and 5.35% at ff_hot.

Controller core on transistors
------------------------------

A whole-window core run took half an hour
   The first command version of ``adc_power`` ran the synthesised core (358 cells, 78 flops, about 4500 transistors) on the kit's standard-cell SPICE from reset through 41 preparation and 64 counting clocks in one ngspice run. At tt that run took 25.5 of the bench's 29 min 20 s. ngspice's run statistics for 0.6 us of it gave 5315 iterations at about 32 ms of device loading each, 4.3 iterations per time point: the PSP devices' evaluation is the cost, not the matrix. The bench now splits the 41 preparation clocks and the first 16 counting clocks into four segments of whole clocks, run side by side with the converter run, one ngspice thread each. Only the first segment starts from reset. Each later one starts at a whole 50 ns, where the clock is low and every flop's slave latch holds, with ``.ic`` on each flop's slave node (``net5`` of sg13g2_dfrbpq_1) from a gate-level Icarus run of the same netlist. Every segment must end in that run's state, flop by flop. In ``signoff sim signoff/ramp_adc.toml adc_power --corner tt`` the bench took 264 s of wall time and gave a core power of 0.0607 mW, against 0.0610 mW from the whole-window run.

Window ends of an average measure
   ngspice 45's ``meas ... avg`` starts at the first time point inside its window and stops at the last one, and divides by that span, so each end can lose up to one 10 ns step. Over a 700 ns segment whose ends fall in the quiet part of a clock, that can raise the mean by up to about 3% (two 10 ns steps in 700 ns). The segments measure the core supply's charge with ``integ``, which interpolates both ends, and the bench divides by the window's length.

Tolerance of the core runs
   The core segments run at reltol 1e-3 with KLU. Over six counting clocks at tt that read the core's supply charge 0.9% below a run at 1e-4, in 123 s against 221 s (two ngspice runs of the segment of clocks 41 to 46 at tt, outside signoff). Without the Liberty's wire-load capacitance on each net, the first core runs stopped on clock edges with a time step too small.

Controller and d_cosim
----------------------

Ports wider than 32 bits
   ngspice 45's Icarus bridge passes no port wider than 32 bits. A single 42-bit output vector left every output at zero, and a 42-bit test module hung ngspice. The wrapper ``adc_ctrl_cosim`` now has one 5-bit input vector and two output vectors, ``controls[19:0]`` and ``counts[21:0]``.

Operating point with the reset open
   d_cosim holds every output at zero until its first input event, and the operating point sees that. With RAMP_RST low, RAMP floated and the operating point failed with every node NaN. The wrapper sends ramp_rst inverted and a dac_bridge with swapped levels inverts it back, so the operating point starts with the reset switch closed, as after a controller reset.

``$isunknown`` in Icarus 13
   Icarus 13 returns 1 from ``$isunknown`` on any concatenation, even a fully known one. The controller testbench checks for unknowns with ``(^{...}) === 1'bx`` instead.

Silent saturation at 0 V
   With zero constants of 20 (normal) and 5 (test), equal to the typical 0 V averages, a fast corner read code 0 for inputs up to about 4 mV with clip_low low. The controller now raises clip_low whenever the average does not exceed the zero constant, and the constants are 14 and 3, below the 0 V averages of the fastest corner. The untrimmed normal-mode bench of that time read 0 V as code 3 at ff_hot, 6 at tt and 9 at ss_cold, and ``adc_test`` read it as an average of 4 against 3 at ff_hot. The test-mode code at 0.5 V was 55 at tt. The offset that remains at 0 V is removed with the gain by the tester's two-point calibration.

Zero constants
--------------

The zero constants take up the pedestal (about -20 mV), the synchroniser's two clocks and the comparator lag. The pedestal is a fixed voltage, so in counts it follows the slope, and the 0 V average moves from 17 counts at ff_hot to 23 at ss_cold in normal mode. Constants below the smallest average leave a few codes of offset at the other corners, which the calibration removes. A constant above it would hide the bottom of the range.

Slope trim and reference
------------------------

Where the trim acts
   The trim switches binary-weighted cap_cmim units (0.16 pF each, code 0 to 63, 20 pF at the default code 24) onto the ramp capacitor's bottom plate. A tap of a VREF divider at the op-amp input needed 126 switches and loaded VREF, and switches in the reference resistor would carry the reference current. The capacitor trim needs six switches, leaves every current unchanged and moves test mode with normal mode. An off unit's bottom plate floats, so it adds no leakage path to RAMP.

Reference resistor drift
   RREF is 115.2 kOhm of rppd in series with 9.9 kOhm of rhigh (7.8% of the string). Both resistors' second-order terms leave the slope about 0.2% low at both ends of -20 to 110 C, the least reachable with these two materials. ``signoff sim`` of ``gain_drift`` at tt on commit 42e38e2 gave -0.206% at -20 C and -0.225% at 110 C. A private .noise run of the reference path showed thermal and flicker noise from RREF, RTC and RPED.

Test-mode slot too short
   The first test-mode reading of the trim search gave the 0.2 V conversion 7 us, and its done came later, so the measure failed. Each run now ends at 12 us for the 0.2 V conversion and at 26 us for the 0.8 V one, which holds a clipped test-mode conversion.

Comparator lag and bias
   With the comparator biased from a copy of the reference current the lag at ss_cold is 45.3 ns at the trimmed slope, with state B at 52.1 ns. More bias does not help (x9 gave 49.2 ns in a private run). State B is limited by OUT2's fall to the low threshold of the VDDD level-down stage, and a three times wider M13 gave 44.0 ns in a private run. M13 is now 6 um, drawn in the hand-placed layout below.

Tail current
   The comment beside the tail gives 17 uA at tt and 15 uA at ss_cold. A private operating-point run of the reference path with the extracted comparator (the netlists of the clean-clone run of 4840116, both inputs at 0.6 V) gave an IBIAS of 5.83, 5.20 and 6.56 uA and a tail of 17.4, 15.5 and 19.6 uA at tt, ss_cold and ff_hot.

Comparator layout
-----------------

The comparator is placed by hand, and its nets are joined by straight wires at chosen places. Every matched pair stands as a cross quad over two rows, so that a mirror about the input pair's axis exchanges M3 and M4, M5 and M6, M7 and M8, and M11 and M12, and with them INP and INN, and N1 and P1. The layout script computes the centroids of M3/M4, M5/M6, M7/M8, M11/M12, M9/M10 and M1/M2 from the placed instances and exits before it writes a GDS if a pair is off by more than 3 nm, so make fails. Swapping M4D and M3C made the build fail in a trial run.

From the top, the rows are the tail mirror (M1 between M2A and M2B), the input pair (M3A M3B, M4A M4B over M4C M4D, M3C M3D), the mirror M9/M10, and the loads with M11 and M12 in the middle of their two rows. Each row straps its terminals on metal 2 to metal 3 tracks in the channels beside it, and one metal 4 spine per net joins the tracks at a fixed offset from the axis. N1 and P1 are at -4.8 and 4.8 um, INP and INN at -2.4 and 2.4 um, D2 and OUT2 at -1.2 and 1.2 um, and TAIL and IBIAS are on the axis. N1 and P1 always have an empty track between them. The output inverters are stacked in the corner right of the pair's well (M13, M14, M16 and M15 from the bottom up).

Every port is a 1.2 x 1.2 um pad of metal 3 and metal 4 with four via3 cuts on the cell's edge, and only the ports are labelled. The outline is the abutment box, written as prBoundary, 1 um outside every well and ring. The planted layout fault now gives finger M3D the gate INN and the drain P1 in its own place, so the centroids still hold, the build passes and LVS fails on the pair's widths.

The capacitances below are the extracted wiring of each net, summed from the netlist of ``signoff run signoff/comparator.toml``, on commit 4840116 (sorted) and on the hand-drawn layout.

.. list-table::
   :header-rows: 1

   * - Net (fF)
     - Routed by sorting
     - Hand placement
   * - N1
     - 24.6
     - 20.9
   * - P1
     - 29.0
     - 20.6
   * - N1 to P1
     - 4.96
     - 3.33
   * - INP
     - 13.2
     - 14.2
   * - INN
     - 13.1
     - 14.3
   * - INP to INN
     - 2.24
     - 1.03
   * - OUT2
     - 4.95
     - 7.07
   * - OUT3
     - 2.68
     - 4.15
   * - Cell area (um2)
     - 3154.5
     - 2016.2

With M13 at 2 um, ``comparator_lag`` at ss_cold gave a mean of 46.1 ns on the sorted layout and 46.7 ns on the hand-drawn one, and state A 38.2 ns on both. The lag follows OUT2 and OUT3 more than N1 and P1, so the smaller first-stage load bought nothing. The gain at ss_cold comes from M13 at 6 um (43.8 ns), which costs about 2.5 ns at ff_hot.

Via coverage lost in Tcl
   The first build failed LVS with 30 nets against 14. The via coverage of the wide fingers was written as "+25" from an expr, which returns 25. The kit's generator takes the anchor from the first character, so the vias sat in the middle of the contact strip and the straps from its lower end met none. The coverage is now set as a plain string.

Shields between N1 and P1
   Quiet tracks of VDDA and VSSA between N1 and P1 cut their coupling from 3.3 to 2.0 fF, but raised each net to 24 fF, and the mean lag at ss_cold rose from 44.7 to 45.2 ns. The shields were removed and an empty track was left between the two nets instead.

OUT3 in the output corner
   With M14 at the bottom of the corner, OUT3 ran on a 14 um spine next to the VDDD spine. It carried 5.1 fF against 2.7 fF before, and state B reached 50.6 ns at ss_cold. M13 now stands below M14 and M16, OUT3's spine runs over its own gate straps and the VDDD spine is 1.5 um away, which gives 4.1 fF and 49.5 ns.

A 6 um M13 in the sorted layout
   The sorted layout's output row had no room for M13 at 6 um. DRC failed on the well enclosures, and LVS found the supplies shorted. The wider M13 came in with the redraw.

Sign-off run time
-----------------

A clean-clone run of ``.ci/run`` on 4840116 took 2075 s of wall time and 194 CPU-minutes on an 8-core machine with two other simulations beside it, over the team's limit of 150 CPU-minutes. The trim bench, five instances of about ten minutes each, had pushed it there, and its two crossings were queued after every other bench. Three changes took the time back without changing a figure. The static trips in ``swap_offset`` and the model's lag table come from a 0.5 mV sweep and then 10 uV steps about the trip instead of 10 uV steps over 60 mV, and each slow ramp of ``swap_offset`` spans 10 mV about its own state's trip instead of 30 mV about VIN. At tt this took ``swap_offset`` from 46 s to 21 s with the same printed figures, and the lag table from 316 s under load to 43 s, with trips within 3 uV. The trim rows stand first among the project's rows, so the crossings start early, and the three configurations sign off side by side. With these, the clean-clone run on 0eb76e7 took 1451 s and 141 CPU-minutes, and the run on c8f306c, with the same figures, 1838 s and 168 CPU-minutes, so the machine's load alone moved the time by a quarter.

The trim search's chain at ss_cold (measure, trimmed conversions, lag) was then the longest path of the run, 15.5 minutes in the run on 0eb76e7. Each conversion now runs in its own ngspice process with the input held from the start, so the two test-mode readings run side by side, and so do the 0 V and 1.2 V conversions. The test-mode pair took 1.2 minutes at tt in a ``signoff sim`` of ``trim`` on a quiet machine, and the bench printed the same figures. Under the full run's load the gain was small: on fcca504 the chain at ss_cold still took 15.5 minutes (5.4 for the test-mode pair, 9.5 for the trimmed pair), and the whole run 1496 s and 144 CPU-minutes with every figure as before.

Linearity, noise and calibration
--------------------------------

The model's linearity rows measured the sweep's noise
   With one noisy conversion a step, a transition was placed wherever the noise of that step put it, so DNL read 0.256 LSB at tt against 0.058 with the noise off. The linearity sweeps now run with ``+noiseless``, which sets every noise sample of the model to zero, and the transitions of the noise-free record are the 50% points that IEEE Std 1241 defines, to within half a step. The sweep is taken at the trim code that the bench's own trim search chose. At tt the nominal run now gives INL 0.20 LSB and DNL 0.04 LSB (clean-clone CI run of fe3ba53).

Swapped codes passed the linearity code
   The cumulative histogram counts samples below each code, so two codes swapped over their whole width leave every transition in place. The code now checks the order of the record before it takes the histogram, with the three rules of ``tester/linearity.py``. A dither of one code about a transition still passes, so the rules also serve a record with noise.

The model's normal-mode gain was unchecked
   The only transistor figure the model was held to was a test-mode code. The model bench now converts five inputs in normal mode on transistors at the trimmed code, and at tt, ss_cold and ff_hot the model gave the same five codes as the transistors in the clean-clone CI run of fe3ba53. In test mode the half counts differ by one count at most (ff_hot).

Transition noise is the noise of one decision
   The two halves quantise half a count apart, so each code transition is the step of one half, and the other half steps half an LSB away. Averaging the halves does not reduce the transition noise, which is the noise of a single decision. At tt at 1.1 V the model's decisions carry 105.7 uV from the comparator, 14.3 uV of reset kT/C and 78 uV from the ramp, 0.115 LSB together, and the fit of the transition's steepness gave 0.127 LSB from 40 conversions at each of 31 inputs (same run).

The ramp's noise depends on where its table starts
   The ramp's current noise is mostly 1/f (corner about 1 kHz in normal mode). Its integral over a 51 us ramp is 55 uV from the white part alone, 73.5 uV with the density from 10 Hz and 82 uV from 1 Hz, which is where the deck's table starts. Noise below 1 Hz changes slower than a sweep of the model and acts as a slow gain change, so it is left out. The 1/f part also changes little between the two halves of a conversion, so the model draws it once for both, which counts it in full in the code.

Calibration on the rounded code
   The tester took its zero from the half-count sum and applied it to the rounded code, so a quarter count of comparator offset moved the calibrated error by half an LSB. Calibrating on the sum itself fixed the mean, but a single conversion at each calibration point is still known only to one count of the sum when both halves step on the same input. At an offset of -0.25 count the worst calibrated error was 0.550 LSB on the model with ideal tables. The tester now takes four conversions a quarter of an LSB (0.285 mV) apart at each calibration point and fits gain and zero by least squares over the eight. On the same model the worst calibrated error is 0.129 LSB at whole quarter counts of offset and 0.224 LSB at an eighth of a count, the hardest case for four steps (``tests/test_calibration_model.py``).

A clock inside the co-simulated controller
   Every corner of the analog clock pulse is a breakpoint at which ngspice cuts its time step to a tenth, so a normal-mode conversion takes about 36 time points a clock. With the clock made inside the Verilog of the d_cosim wrapper instead, a 1.2 V normal-mode conversion at tt took 51 s against 310 s with the same counts. The run printed "time reversal in Icarus Shim VPI" errors, because ngspice rejected a step that had already passed a clock event that Icarus had run, and a clock from XSPICE's d_osc did the same. A clock-to-output delay in d_cosim also stopped runs on a time step too small. Neither was adopted, and the clock stays an analog pulse source.

Sign-off run time with the transistor anchor
   The ``model`` bench now trims the part and converts three test-mode and five normal-mode inputs on transistors at each corner, and the ``trim`` bench runs only at the two crossings. A normal-mode conversion costs about 2.7 s of CPU a simulated microsecond, and the five normal-mode inputs add up to about 300 us at each corner. In ``signoff sim`` at tt on a quiet machine the bench took 23.5 CPU-minutes, 60% of it in the normal-mode conversions and 19% in the model's own runs. The first clean-clone run with it, on b50083d with two helper simulations beside it, took 2120 s and 217 CPU-minutes. Three cuts followed. ``adc_power`` runs the controller core over the last 14 preparation clocks and the first 12 counting clocks instead of all 41 and 16 (the core's power moved from 0.0664 to 0.0663 mW), the ``trim`` bench no longer reads a lag that no row uses, and the model bench runs three ngspice processes at once instead of four. The run on fe3ba53 took 1714 s and 191 CPU-minutes, inside 30 minutes but over the budget of 150 CPU-minutes. The same work on e62aeb0 took 1810 s and 201 CPU-minutes, over 30 minutes by the load alone. The test-mode runs then ended at 21 and 17 us instead of 26 and 18 us, still long enough for any part the trim can reach, and the model bench started its lag table as soon as the trimmed slopes were known. On e307c23 the run took 1728 s and 192 CPU-minutes with the same figures. The clock inside the co-simulated controller (above) would have cut the conversions to about a sixth, and it stays the way to bring the run back under its budget once ngspice's Icarus bridge can follow a rejected time step.
