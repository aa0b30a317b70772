ramp_adc datasheet
==================

ramp_adc is a 10-bit single-slope monitor converter for on-chip supply and thermal-diode voltages from 0 to 1.2 V, in IHP SG13G2. The analog part runs from VDDA (3.0 to 3.6 V) on sg13_hv devices and the controller from VDDD (1.08 to 1.32 V) on sg13g2_stdcell, from -20 to 110 C. It needs a 20 MHz clock and a 1.2 V reference.

Design
------

A voltage-to-current converter forces VREF across an rppd resistor, and a cascoded PMOS mirror copies a twentieth of that current (about 0.47 uA) onto a 20 pF cap_cmim capacitor, so RAMP rises by about 1.17 mV a clock at the typical corner. A conversion is two halves. In the first half RAMP drives the comparator's positive input and VIN its negative one. In the second half a swap network of transmission gates exchanges them. The controller counts clocks from the release of the ramp to the comparator's trip in each half and returns the rounded average of the two counts. The comparator's static offset enters the two halves with opposite signs, so it drops out of the average.

Before each half the ramp capacitor is reset to VSSA while its bottom plate is held at a pedestal of about 20 mV, divided from VREF. When the bottom plate returns to VSSA, RAMP starts about 20 mV below ground, beyond any likely comparator offset, so an input of 0 V still gives a trip in both halves. The second half is released half a clock later in phase than the first, so the two counts quantise half a count apart and their sum resolves half a count.

A test mode steers eight mirror units onto RAMP instead of one. Full scale is then about 128 clocks, and a production tester reads the ramp slope and the comparator offset from the raw half counts in a few microseconds.

Pins
----

The analog top ``ramp_adc`` (``spice/ramp_adc.spice``):

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VDDA, VSSA
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - VDDD, VSSD
     - supply
     - 1.08 to 1.32 V
     - logic supply of the level shifters' inputs and of COMP
   * - VIN
     - in
     - 0 to 1.2 V
     - input to convert
   * - VREF
     - in
     - 1.2 V
     - reference, sets the slope
   * - SWAP, RAMP_RST, PED_EN, RAMP_EN, TEST
     - in
     - VDDD
     - from adc_ctrl
   * - TRIM5 to TRIM0
     - in
     - VDDD
     - slope trim code from adc_ctrl, static
   * - COMP
     - out
     - VDDD
     - comparator decision, high when RAMP is above VIN while SWAP is low

The controller ``adc_ctrl`` (``rtl/adc_ctrl.sv``):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk, rst_n
     - in
     - 20 MHz clock, asynchronous active-low reset
   * - start, test_mode
     - in
     - start a conversion (ignored while busy), select test mode for it
   * - comp
     - in
     - COMP, asynchronous, through a two-flop synchroniser
   * - trim_code [5:0]
     - in
     - slope trim code, static, set by the tester
   * - swap, ramp_rst, ped_en, ramp_en, test_en
     - out
     - controls to ramp_adc
   * - busy, done
     - out
     - conversion running, one-clock strobe when the results are valid
   * - count_a, count_b [10:0]
     - out
     - raw counts of the first and second half
   * - code [10:0]
     - out
     - round((count_a + count_b) / 2) less 14 (normal) or 3 (test), 0 at the bottom
   * - clip_low, clip_high
     - out
     - a half tripped at release or the code is at the bottom, a half ran to the end of its window
   * - trim [5:0]
     - out
     - trim code to ramp_adc, 24 after reset, copied from trim_code on every idle clock and held from start to done

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - Ramp current
     - Counts, 0 to 1.2 V
     - Count window
     - Use
   * - normal (test_mode low)
     - one unit, about 0.47 uA
     - 848 to 1234.5 (corners below)
     - 1536
     - conversions
   * - test (test_mode high)
     - eight units
     - about 106 to 154
     - 192
     - production screen of slope and offset

Conversion timing
-----------------

Each half takes 41 clocks of preparation and then counts. The reset switch is closed from the half's start, the bottom plate goes to the pedestal at clock 16, the reset switch opens at clock 32 and the bottom plate returns to VSSA at clock 33. RAMP_EN steers the ramp current onto RAMP at clock 41 (half a clock later in the second half), and counting stops at the synchronised trip or at the end of the window. A normal-mode conversion of an input V therefore takes about 2 x (60 + V / 1.17 mV) clocks at the typical corner (41 of preparation, 17 for the ramp to climb from the pedestal and 2 of synchroniser), 57 us at 0.6 V, and at most 2 x (41 + 1536 + 3) clocks (158 us) when both halves clip. A test-mode conversion takes at most 2 x (41 + 192 + 3) clocks (23.6 us).

The code carries an offset of a few LSB at 0 V (6 at tt, 3 at ff_hot, 10 at ss_cold in ``adc_normal``), made of the pedestal, the synchroniser's two clocks and the comparator lag, less the zero constant. The gain follows the corner. Both are removed by the two-point calibration of the tester procedure below.

Electrical characteristics
--------------------------

The figures below come from one run of ``signoff run signoff/ramp_adc.toml`` on commit 000d211, in the clean-clone CI run of that commit, except the power figure, which comes from the clean-clone CI run of commit b1c0c1a. The corners are tt (27 C, VDDA 3.3 V, VDDD 1.2 V), ss_cold (-20 C, 3.0 V, 1.08 V, wcs passives) and ff_hot (110 C, 3.6 V, 1.32 V, bcs passives). Wherever a bench holds the comparator or the swap network they are simulated from their extracted layouts (Magic, capacitance only), and every other block from its schematic with estimated wire loads. Model figures come from the real-number model with tables taken from those netlists at the same corner. A blank cell was not run at that corner, and the test-mode code is only judged at tt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Source
     - tt
     - ss_cold
     - ff_hot
   * - Test-mode ratio (S(0.8 V) - S(0.2 V)) / (S(0.5 V) - S(0.2 V))
     - 1.88 to 2.12
     - whole converter, controller in d_cosim
     - 2.031
     - 1.974
     - 1.963
   * - Test-mode code at 0.5 V
     - 50 to 56 (tt)
     - whole converter, controller in d_cosim (ss_cold and ff_hot from the model bench's transistor conversion)
     - 55
     - 67
     - 46
   * - Residual offset after swap averaging, mean +/- 3 sigma of 30 mismatch samples
     - +/- 1.5 mV
     - comparator and swap network
     - 0.028 to 0.042 mV
     - 
     - 
   * - Residual offset, no mismatch
     - +/- 1.5 mV
     - comparator and swap network
     - 0.034 mV
     - 0.223 mV
     - 0.018 mV
   * - Raw offset before averaging, mean +/- 3 sigma of 30 samples
     - reported
     - comparator and swap network
     - -7.2 to 3.1 mV
     - 
     - 
   * - Comparator input-referred noise, .noise estimate
     - 250 uV (150 uV stretch)
     - comparator and swap network
     - 96.8 uV
     - 83.8 uV
     - 114.9 uV
   * - Comparator lag behind its static trip, normal slope
     - 50 ns (project)
     - comparator and swap network
     - 29.5 ns
     - 45.7 ns
     - 22.9 ns
   * - Ramp current variation, RAMP from 0.05 to 1.2 V, normal mode
     - 0.1%
     - ramp path
     - 0.0003%
     - 0.00001%
     - 0.022%
   * - Converter loop phase margin, normal and test mode
     - 60 deg
     - loop
     - 84.4 deg
     - 84.6 deg
     - 83.5 deg
   * - Bias start-up within 1%, 10 us supply ramp
     - 10 us
     - bias_gen
     - 0.42 us
     - 0.45 us
     - 0.38 us
   * - Power in normal mode at 0.6 V, VDDA and VDDD
     - 0.8 mW (tt)
     - whole converter; controller core on the kit's standard-cell SPICE
     - 0.367 mW
     - 
     - 
   * - Normal-mode INL, worst of nominal and +/- 7.5 mV offset
     - 1 LSB (0.5 LSB stretch)
     - model
     - 0.33 LSB
     - 0.30 LSB
     - 0.56 LSB
   * - Normal-mode DNL, same runs
     - 0.5 LSB
     - model
     - 0.26 LSB
     - 0.32 LSB
     - 0.22 LSB
   * - Test-mode code at 0.5 V, model less transistors
     - 2 codes
     - model and whole converter
     - 0
     - 0
     - 0
   * - Normal-mode code at 0 V
     - clip_low low
     - whole converter, controller in d_cosim
     - 6
     - 10
     - 3
   * - Normal-mode code at 1.2 V
     - clip_high low
     - whole converter, controller in d_cosim
     - 1034
     - 1244
     - 851
   * - LSB (average code width)
     - 
     - model
     - 1.167 mV
     - 0.972 mV
     - 1.415 mV
   * - RAMP start level at release
     - 
     - analog top
     - -20.3 mV
     - -20.2 mV
     - -20.4 mV
   * - Level shifter delay (ss_cold also at VDDA 3.6 V: 1.54 ns)
     - 20 ns (project)
     - level shifter
     - 1.12 ns
     - 1.49 ns
     - 1.09 ns

The power figure is the sum of three parts at tt. VDDA draws 0.306 mW and the VDDD interface (the level shifters' inputs and COMP) 6 nW, both averaged over one whole normal-mode conversion of 0.6 V with the controller in d_cosim. The controller core draws 0.061 mW: the synthesised controller (358 cells of sg13g2_stdcell, 78 flops, with the Liberty's wire loads) runs on the kit's transistor netlists for the 41 preparation clocks of a half and its first 16 counting clocks, and its mean power in preparation (0.0576 mW) and in counting (0.0610 mW) is weighted by the clocks the conversion spent in each, 92.9% of them counting. The core runs at reltol 1e-3, which read its charge 0.9% low against 1e-4 over six counting clocks. One sg13g2_buf_8 drives the clock and stands for the last stage of a clock tree; the rest of a clock tree, and whatever reads the outputs beyond one buffer input each, are not included.

The controller passes its testbench around the model with no failed check and its Icarus reset test with no unknown output. Through the stock OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate its worst setup slack is 4.71 ns, its worst hold slack 0.12 ns, and detailed routing ends with no violation.

Linearity
---------

INL and DNL are measured from code transitions with the project's own linearity code (``tester/linearity.py``). The input is swept slowly and uniformly, transition T(k) is the input where the code moves from below k to k or above, and the lowest and highest codes seen are not judged. The end points of the judged codes fix offset and gain, so the unit is the converter's own average code width W, which is the LSB at that corner, not 1.2 V / 1024. DNL(k) = (T(k + 1) - T(k)) / W - 1 and INL(k) = (T(k) - T(first)) / W - (k - first). The full-scale count, which sets the resolution, is a separate figure below.

The figures come from the real-number model (``model/ramp_adc_model.sv``), because a sweep of 16 inputs to an LSB is too long for transistors. At each corner the ``model`` bench first simulates the blocks on transistors: the ramp current against RAMP in both modes, the RAMP capacitance against RAMP with the reset switch, the swap network and the comparator attached, the comparator's static trip and its lag against common mode and slope in both swap states, its .noise rms and the ramp's start level. The model then converts 0 to 1.2 V in 16,385 steps around the real controller in Icarus, three times: with the nominal offset, and with raw offsets of +7.5 and -7.5 mV, which covers the 3-sigma raw offset (-7.2 to +3.1 mV). INL and DNL are the worst of the three.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - INL, nominal offset
     - 0.27 LSB
     - 0.28 LSB
     - 0.44 LSB
   * - INL, +7.5 mV
     - 0.24 LSB
     - 0.26 LSB
     - 0.56 LSB
   * - INL, -7.5 mV
     - 0.33 LSB
     - 0.30 LSB
     - 0.49 LSB
   * - DNL, worst of the three
     - 0.26 LSB
     - 0.32 LSB
     - 0.22 LSB
   * - noise per decision in the model (.noise)
     - 96.8 uV
     - 83.8 uV
     - 114.9 uV
   * - nominal static offset, swap low / high
     - -1.92 / +1.91 mV
     - -1.48 / +1.47 mV
     - -2.51 / +2.51 mV

The INL has a bow of about 0.2 LSB at the bottom of the range at tt. The RAMP capacitance is flat to 5 fF far below the trip and rises by about 30 fF within 0.2 V of VIN, where the comparator's input pair nears balance. Every conversion crosses that rise at its end and shifts by the same amount, except below about 0.2 V, where the ramp starts inside it. The ramp current itself changes by 0.022% over the range at ff_hot, which is the main part of the larger INL there. The DNL is close to the resolution of the sweep itself, which places each transition to within a sixteenth of an LSB and adds the model's noise. The stretch target of 0.5 LSB for INL is missed at ff_hot (0.56 LSB with the +7.5 mV offset).

.. image:: model_linearity.png

The model is checked against the transistors on one figure: a test-mode conversion of 0.5 V, on the whole converter with the controller in d_cosim, against the model's conversion with the same tables.

Test mode and tester procedure
------------------------------

In test mode the tester converts 0.2, 0.5 and 0.8 V and reads both raw half counts. The sum of the half counts gives the slope, the ratio (S(0.8) - S(0.2)) / (S(0.5) - S(0.2)) shows the ramp is straight, and the difference of the half counts gives the comparator offset. These are screens. One count of count_b - count_a is about 4.7 mV of offset in test mode, so the offset screen only finds gross outliers.

Test mode does not calibrate the gain. Eight units predict one only to the unit ratio I_test / (8 I_normal) - 1, which is -0.68% to +0.74% at 3 sigma (``test_unit_ratio``, 30 mismatch samples at tt), about 7 codes at full scale. The tester therefore calibrates gain and zero from two normal-mode conversions at 0.1 and 1.1 V, which is accurate to the quantisation of those two conversions (about half an LSB at each point), and checks that the normal slope agrees with eight times the test slope. The procedure, its record format and its limits are described in ``tester/README.rst`` and run as ``python3 -m tester RECORD OUTPUT``.

At tt the transistor conversions in test mode read 4/5 half counts at 0 V, 25/26 at 0.2 V, 57/58 at 0.5 V and 90/91 at 0.8 V (``adc_test``), which gives a test slope of 108 counts per volt and a ratio of 2.031. The model gives the same counts at 0.5 V at all three corners (57/58, 69/70 and 48/49).

The two accuracies, stated plainly:

.. list-table::
   :header-rows: 1

   * - Calibration
     - Gain error at 3 sigma
     - Use
   * - from test mode (8 x the test slope)
     - 0.75% (unit ratio) plus the quantisation of the test-mode sums (2 counts in about 130), about 2.4% in all at tt, or about 25 codes at full scale
     - screen only
   * - from two normal-mode conversions at 0.1 and 1.1 V
     - quantisation of the two conversions, under half an LSB at each point
     - gain and zero that the host applies

Full-scale count
----------------

The full-scale count is the number of normal-mode counts from 0 to 1.2 V, half the difference of the count sums of two whole-converter conversions (``adc_normal``, project row ``fs_counts``, at least 1024):

.. list-table::
   :header-rows: 1

   * - Corner
     - Counts, 0 to 1.2 V
     - Resolution
   * - tt
     - 1028
     - 10.0 bits
   * - ss_cold
     - 1234.5
     - 10.3 bits
   * - ff_hot
     - 848
     - 9.7 bits

The slope is set by VREF / (20 R C), and rppd and cap_cmim each move by about 10% between the kit's corners, with rppd's 170 ppm/K on top. The locked test-mode code at 0.5 V fixes the nominal slope, so a part at ff_hot resolves only 848 counts over the range. A slope trim, set by the tester, will follow once every row of the specification stands.

Not met
-------

- ``fs_counts``: 848 counts at ff_hot against at least 1024, as above. It stays in ``signoff/pending`` until the slope trim exists.
- The INL stretch target of 0.5 LSB is missed at ff_hot (0.56 LSB). Stretch rows gate nothing.
- Linearity is a model figure, with tables from transistor runs at the same corner. No transistor-level sweep of the whole range was run.
- Noise figures are .noise estimates of the comparator at its trip point, the first stage's output referred to the input with its 1 kHz gain. ngspice has no periodic noise analysis.

Plots
-----

.. image:: ramp_current.png

.. image:: comparator_noise.png

.. image:: layout_comparator.png

.. image:: layout_swap_network.png

The linearity and ramp-current curves are made by ``scripts/plot_datasheet.py`` from the run folders of the sign-off run named above. ``comparator_noise`` only writes its density since commit 8976605, so that curve comes from ``signoff sim signoff/ramp_adc.toml comparator_noise`` at the three corners on the bench of that commit, which gave the same rms figures as the table. The layouts come from the built GDS (``scripts/plot_layout.py``). ``make plots`` redraws all of them from the last ``signoff run``.
