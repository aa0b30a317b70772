ramp_adc datasheet
==================

ramp_adc is a 10-bit single-slope monitor converter for on-chip supply and thermal-diode voltages from 0 to 1.2 V, in IHP SG13G2. The analog part runs from VDDA (3.0 to 3.6 V) on sg13_hv devices and the controller from VDDD (1.08 to 1.32 V) on sg13g2_stdcell, from -20 to 110 C. It needs a 20 MHz clock and a 1.2 V reference.

Design
------

A voltage-to-current converter forces VREF across a reference resistor, and a cascoded PMOS mirror copies a twentieth of that current (about 0.47 uA) onto the ramp capacitor, a cap_cmim of 20 pF at the default trim code. After trim RAMP rises by about 1.14 mV a clock (1.2 V in 1056 clocks). The reference resistor is rppd in series with rhigh, whose temperature coefficients cancel, so the slope moves by about 0.2% from -20 to 110 C. A copy of the same reference current biases the comparator. A conversion is two halves. In the first half RAMP drives the comparator's positive input and VIN its negative one. In the second half a swap network of transmission gates exchanges them. The controller counts clocks from the release of the ramp to the comparator's trip in each half and returns the rounded average of the two counts. The comparator's static offset enters the two halves with opposite signs, so it drops out of the average.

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
   * - code_fine [11:0]
     - out
     - count_a + count_b less 28 (normal) or 6 (test), 0 at the bottom: the result at half-count resolution, one LSB of code_fine is half a code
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
     - 1024 to 1088 after trim
     - 1536
     - conversions
   * - test (test_mode high)
     - eight units
     - 128 to 136 after trim
     - 192
     - production screen of slope and offset, slope trim

Conversion timing
-----------------

Each half takes 41 clocks of preparation and then counts. The reset switch is closed from the half's start, the bottom plate goes to the pedestal at clock 16, the reset switch opens at clock 32 and the bottom plate returns to VSSA at clock 33. RAMP_EN steers the ramp current onto RAMP at clock 41 (half a clock later in the second half), and counting stops at the synchronised trip or at the end of the window. A normal-mode conversion of an input V therefore takes about 2 x (60 + V / 1.14 mV) clocks on a trimmed part (41 of preparation, 17 for the ramp to climb from the pedestal and 2 of synchroniser), 59 us at 0.6 V, and at most 2 x (41 + 1536 + 3) clocks (158 us) when both halves clip. A test-mode conversion takes at most 2 x (41 + 192 + 3) clocks (23.6 us).

The code carries an offset of a few LSB at 0 V (6 at tt and ss_cold, 7 at ff_hot, after trim in the ``model`` bench), made of the pedestal, the synchroniser's two clocks and the comparator lag, less the zero constant. After trim the gain lies within 1024 to 1088 counts from 0 to 1.2 V. Both are removed by the two-point calibration of the tester procedure below.

Input source
------------

VIN may come from a source of up to 300 kOhm, for example a thermal diode biased at a few uA (about 5 to 10 kOhm) or a resistive divider. The comparator's input kicks back when it decides, and a high source impedance lets that charge settle more slowly, which delays the trip by the same amount at every input. Through 300 kOhm a normal-mode conversion of 0.3 V at tt trips 0.35 LSB later in the mean of its halves than through 1 kOhm (``source_impedance_shift``), and reads one code higher. On the comparator path alone the same source gave 0.39 LSB at ss_cold and 0.32 LSB at ff_hot (``signoff sim`` of ``ramp_path`` with the longer input resistor, run while it was built). The shift is an offset, so it is calibrated out when the part is calibrated through the source it will see. The noise of such a source is not in the noise figures below, which have VIN through 1 kOhm.

Electrical characteristics
--------------------------

The figures below come from one run of ``signoff run signoff/ramp_adc.toml`` in the clean-clone run of ``.ci/run`` on commit fe3ba53. The corners are tt (27 C, VDDA 3.3 V, VDDD 1.2 V), ss_cold (-20 C, 3.0 V, 1.08 V, wcs passives) and ff_hot (110 C, 3.6 V, 1.32 V, bcs passives). Wherever a bench holds the comparator or the swap network they are simulated from their extracted layouts (Magic, capacitance only), and every other block from its schematic with estimated wire loads. Model figures come from the real-number model with tables taken from those netlists at the same corner. A blank cell was not run at that corner, and the test-mode code is only judged at tt.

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
     - 1.970
     - 2.026
     - 1.981
   * - Test-mode code at 0.5 V, default trim code
     - 50 to 56 (tt)
     - whole converter, controller in d_cosim (ss_cold and ff_hot from the model bench's transistor conversion)
     - 56
     - 68
     - 45
   * - Residual offset after swap averaging, mean +/- 3 sigma of 30 mismatch samples
     - +/- 1.5 mV
     - comparator and swap network
     - 0.029 to 0.040 mV
     -
     -
   * - Residual offset, no mismatch
     - +/- 1.5 mV
     - comparator and swap network
     - 0.034 mV
     - 0.235 mV
     - 0.022 mV
   * - Raw offset before averaging, mean +/- 3 sigma of 30 samples
     - reported
     - comparator and swap network
     - -6.5 to 2.2 mV
     -
     -
   * - Comparator input-referred noise, .noise estimate
     - 250 uV (150 uV stretch)
     - comparator and swap network
     - 105.7 uV
     - 92.7 uV
     - 123.5 uV
   * - Comparator lag behind its static trip at the trimmed slope, mean of both swap states
     - 50 ns (project)
     - comparator and swap network
     - 27.4 ns
     - 43.5 ns
     - 26.0 ns
   * - Ramp current variation, RAMP from 0.05 to 1.2 V, normal mode
     - 0.1%
     - ramp path
     - 0.0003%
     - 0.0002%
     - 0.021%
   * - Converter loop phase margin, normal and test mode
     - 60 deg
     - loop
     - 84.4 deg
     - 84.6 deg
     - 83.5 deg
   * - Bias start-up within 1%, 10 us supply ramp
     - 10 us
     - bias_gen
     - 0.43 us
     - 0.46 us
     - 0.38 us
   * - Power in normal mode at 0.6 V, VDDA and VDDD
     - 0.8 mW (tt)
     - whole converter; controller core on the kit's standard-cell SPICE
     - 0.400 mW
     -
     -
   * - Normal-mode INL after trim, 50% transition levels, worst of the nominal and the raw offset 3 sigma either side
     - 1 LSB (0.5 LSB stretch)
     - model
     - 0.25 LSB
     - 0.20 LSB
     - 0.33 LSB
   * - Normal-mode DNL, same runs
     - 0.5 LSB
     - model
     - 0.04 LSB
     - 0.04 LSB
     - 0.03 LSB
   * - Transition noise, worst of five transitions
     - 0.25 LSB (project)
     - model, noise from .noise of the blocks
     - 0.127 LSB
     - 0.129 LSB
     - 0.144 LSB
   * - Test-mode code at 0.5 V, model less transistors
     - 2 codes
     - model and whole converter
     - 0
     - 0
     - 0
   * - Normal-mode codes at 0, 0.3, 0.6, 0.9 and 1.2 V after trim, model less transistors
     - 1 code (project)
     - model and whole converter
     - 0
     - 0
     - 0
   * - Test-mode half counts at 0.2, 0.5 and 0.8 V, model less transistors
     - 1 count (project)
     - model and whole converter
     - 0
     - 0
     - 1
   * - Counts from 0 to 1.2 V after trim
     - 1024 to 1088 (project)
     - whole converter, controller in d_cosim
     - 1046
     - 1053.5
     - 1056
   * - Normal-mode code at 0 V after trim
     - clip_low low
     - whole converter, controller in d_cosim
     - 6
     - 6
     - 7
   * - Normal-mode code at 1.2 V after trim
     - clip_high low
     - whole converter, controller in d_cosim
     - 1052
     - 1060
     - 1063
   * - LSB (average code width) after trim
     -
     - model
     - 1.147 mV
     - 1.139 mV
     - 1.137 mV
   * - RAMP start level at release
     -
     - analog top
     - -20.2 mV
     - -19.7 mV
     - -20.8 mV
   * - Level shifter delay (ss_cold also at VDDA 3.6 V: 1.54 ns)
     - 20 ns (project)
     - level shifter
     - 1.12 ns
     - 1.49 ns
     - 1.09 ns

The power figure is the sum of three parts at tt. VDDA draws 0.334 mW and the VDDD interface (the level shifters' inputs and COMP) 7 nW, both averaged over one whole normal-mode conversion of 0.6 V with the controller in d_cosim. The controller core draws 0.066 mW. The synthesised controller (396 cells of sg13g2_stdcell, 84 flops, with the Liberty's wire loads) runs on the kit's transistor netlists for the last 14 of the 41 preparation clocks of a half, which hold its reset, pedestal and release steps, and its first 12 counting clocks. Its mean power in preparation (0.0640 mW) and in counting (0.0665 mW) is weighted by the clocks the conversion spent in each, 92.9% of them counting. The core runs at reltol 1e-3, which read its charge 0.9% low against 1e-4 over six counting clocks. One sg13g2_buf_8 drives the clock and stands for the last stage of a clock tree; the rest of a clock tree, and whatever reads the outputs beyond one buffer input each, are not included.

The controller passes its testbench around the model with no failed check and its Icarus reset test with no unknown output. Through the stock OpenROAD flow at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate its worst setup slack is 4.71 ns, its worst hold slack 0.12 ns, and detailed routing ends with no violation.

Linearity
---------

INL and DNL are taken from the transition levels T(k), the input at which half the conversions give code k or above (IEEE Std 1241). We find them on the real-number model (``model/ramp_adc_model.sv``), because a sweep of 16 inputs to an LSB is far too long for transistors, and with the model's noise set to zero. Every conversion at an input then gives the same code, so the first input that reads k or above is the 50% point to within half a step, a sixteenth of an LSB. Noise is judged on its own, as transition noise (section Noise). Only codes whose two transitions both lie inside the sweep are judged. The end points of the judged codes fix offset and gain, so the unit is the converter's own average code width W, the LSB of that part. DNL(k) = (T(k + 1) - T(k)) / W - 1 and INL(k) = (T(k) - T(first)) / W - (k - first). The linearity code (``tester/linearity.py``) refuses a record with a code out of order, so a swapped or non-monotonic code cannot pass as a good one.

At each corner the ``model`` bench first trims the part as the tester does, from test-mode conversions of 0.2 and 0.8 V on transistors at the default code. It then takes the model's tables from block runs at that corner and at the chosen code: the ramp current against RAMP in both modes, the RAMP capacitance with the reset switch, the swap network and the comparator attached, the comparator's static trip and lag against common mode and slope in both swap states, and the ramp's start level. The model converts 0 to 1.2 V in 16,385 steps around the real controller in Icarus, three times. One run has the corner's nominal offset, and in the other two the offset table of each swap state is shifted by +/- 3 sigma of the raw offset, in opposite directions. Sigma is 1.72 mV, from the 30-sample mismatch run of ``swap_offset`` at tt, and the shift is applied about each corner's own nominal offset. INL and DNL are the worst of the three.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss_cold
     - ff_hot
   * - Trim code
     - 26
     - 3
     - 59
   * - INL, nominal offset
     - 0.20 LSB
     - 0.20 LSB
     - 0.28 LSB
   * - INL, raw offset + 5.16 mV
     - 0.25 LSB
     - 0.18 LSB
     - 0.29 LSB
   * - INL, raw offset - 5.16 mV
     - 0.20 LSB
     - 0.19 LSB
     - 0.33 LSB
   * - DNL, worst of the three
     - 0.04 LSB
     - 0.04 LSB
     - 0.03 LSB
   * - LSB, average code width
     - 1.147 mV
     - 1.139 mV
     - 1.137 mV

The INL comes from the RAMP capacitance, which changes by up to about 57 fF (0.28%) over its table at tt because the comparator's input capacitance changes as its pair nears balance. Every conversion crosses that change at its end and shifts by about the same amount, except near the bottom of the range, where the ramp starts inside it. The DNL is close to the resolution of the sweep.

.. image:: model_linearity.png

The model is held to the transistors at every corner. The ``model`` bench converts 0, 0.3, 0.6, 0.9 and 1.2 V in normal mode on the whole converter at the trimmed code, with the controller in d_cosim, and 0.2, 0.5 and 0.8 V in test mode at the default code, and the model converts the same inputs with the same tables.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Normal-mode codes at 0, 0.3, 0.6, 0.9 and 1.2 V, transistors
     -
     - 6, 268, 529, 791, 1052
     - 6, 270, 533, 797, 1060
     - 7, 271, 535, 799, 1063
   * - Largest difference of the model's codes
     - 1 code
     - 0
     - 0
     - 0
   * - Largest difference of the model's test-mode half counts at 0.2, 0.5 and 0.8 V
     - 1 count
     - 0
     - 0
     - 1

Noise
-----

The converter's noise is the noise of its decisions. Each half's trip carries the comparator's input-referred noise, the kT/C noise left on the ramp capacitor when its reset switch opens, and the noise of the ramp current integrated onto the capacitor up to the trip. ngspice's devices are silent in transient, so every part is an estimate from .noise at the corner. The comparator's comes from the ``comparator_noise`` bench. The ramp's comes from .noise of the ramp source, with the bias, the voltage-to-current converter and VREF through 1 kOhm, as the density of its output current from 1 Hz to 100 MHz. Its variance on RAMP after a time T is the integral of that density times (sin(pi f T) / (pi f))^2, divided by C squared. The ramp's noise is mostly 1/f and changes little between the two halves, so the model draws it once a conversion, while the comparator's and the reset's are drawn anew in each half.

The two halves quantise half a count apart, so each code transition is the step of one half. The transition noise is therefore the noise of one decision, and averaging the halves does not lower it. It is measured as in "A rad-hard 8-channel 12-bit resolution ADC for slow control applications in the LHC environment" (section III), from the steepness of a transition: the model converts 31 inputs across +/- 0.75 LSB about one transition, 40 times each, with every noise source on, and the rms is the slope of the probit of the share of codes at or above k. This is done at transitions near 0.1, 0.3, 0.6, 0.9 and 1.1 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Comparator, .noise
     -
     - 105.7 uV
     - 92.7 uV
     - 123.5 uV
   * - Reset kT/C at the trimmed capacitance
     -
     - 14.3 uV
     - 14.5 uV
     - 14.4 uV
   * - Ramp current, integrated to 0.6 V
     -
     - 51.2 uV
     - 57.1 uV
     - 46.1 uV
   * - Ramp current, integrated to 1.1 V
     -
     - 78.5 uV
     - 87.0 uV
     - 71.4 uV
   * - One decision at 1.1 V, all three
     -
     - 0.115 LSB
     - 0.112 LSB
     - 0.126 LSB
   * - Transition noise, worst of the five transitions
     - 0.25 LSB (project)
     - 0.127 LSB
     - 0.129 LSB
     - 0.144 LSB

The measured transition noise lies within about 15% of the sum of its parts, which is as close as 40 conversions an input resolve it. The ramp's figure depends on the table's lower end: from 10 Hz instead of 1 Hz it is about 10% lower at full scale. Noise slower than 1 Hz acts as a drift of the gain between calibrations and is not counted.

Test mode and tester procedure
------------------------------

In test mode the tester converts 0.2, 0.5 and 0.8 V at the default trim code and reads both raw half counts. The sum of the half counts gives the slope, the ratio (S(0.8) - S(0.2)) / (S(0.5) - S(0.2)) shows the ramp is straight, and the difference of the half counts gives the comparator offset. The ratio is taken on the recorded inputs and scaled to the nominal spacing, so an input off by its 1 mV tolerance does not move it. These are screens. One count of count_b - count_a is about 4.7 mV of offset in test mode, so the offset screen only finds gross outliers. From the slope of the 0.2 and 0.8 V conversions the tester chooses the trim code (section Slope trim) and sets it before any normal-mode conversion.

Test mode does not calibrate the gain. Eight units predict one only to the unit ratio I_test / (8 I_normal) - 1, which is -0.96% to +0.97% at 3 sigma (``test_unit_ratio``, 30 mismatch samples at tt), about 10 codes at full scale. The tester therefore calibrates gain and zero in normal mode at the chosen code, on the half-count sum S = count_a + count_b (code_fine + 28), from four conversions 0.285 mV apart (a quarter of an LSB) at each of 0.1 V and 1.1 V. Gain and zero are fitted by least squares over the eight points. One conversion alone knows S only to about one count, because with a quarter count of offset both halves step on the same input. The four steps dither the points over an LSB, and their mean lies within an eighth of an LSB of the true level. The tester also checks that the normal slope agrees with eight times the test slope. The procedure, its record format and its limits are described in ``tester/README.rst`` and run as ``python3 -m tester RECORD OUTPUT``. The calibration file gives the trim code, and the host converts a result as VIN = sum_gain_v x (S - sum_zero).

The procedure is checked on records made by the real-number model of an ideal, noise-free part (``tests/test_calibration_model.py``) at comparator offsets from -0.5 to +0.5 count. The calibrated transfer lies within 0.23 LSB of the true input at every judged transition of S from 0.01 to 1.19 V. The worst case is 0.224 LSB at an offset of an eighth of a count, and 0.129 LSB at whole quarter counts.

At tt the transistor conversions in test mode read 25/26 half counts at 0.2 V, 58/59 at 0.5 V and 90/91 at 0.8 V (``adc_test`` and the ``model`` bench), which gives a test slope of 108 counts per volt and a ratio of 1.970.

The accuracies, stated plainly:

.. list-table::
   :header-rows: 1

   * - Calibration
     - Error
     - Use
   * - from test mode (8 x the test slope)
     - 1% (unit ratio) plus the quantisation of the test-mode sums (2 counts in about 130), about 2.6% in all at tt, or about 27 codes at full scale
     - screen and trim only
   * - from eight normal-mode conversions on the half-count sum, at 27 C
     - 0.23 LSB of calibration on the model of an ideal part, plus the INL of the part (at most 0.33 LSB on the model at the three corners) and its transition noise (at most 0.15 LSB rms)
     - gain and zero that the host applies
   * - the same, used from -20 to 110 C
     - the above plus the gain drift, -0.21% at -20 C and -0.23% at 110 C of the reading at tt (``gain_drift_cold``, ``gain_drift_hot``), which is 2.4 codes at 1.2 V
     - gain and zero that the host applies

The zero's drift with temperature has no row of its own. Across the three corners, which also change process and supply, the trimmed part's 0 V code moves between 6 and 7.

Slope trim
----------

The ramp capacitor is a fixed 16.16 pF and 63 units of 0.16 pF in six binary-weighted groups, which the trim code switches onto the capacitor's bottom plate. The capacitance is 0.16 pF x (101 + code), 20 pF at the default code 24, and the counts over a given input span follow it. A part that gives F counts from 0 to 1.2 V at code 24 gives F x (101 + code) / 125 at another code. One step is 0.8% of the default, about 8.3 counts near the target of 1056. Codes 0 to 63 take any part from 780.5 to 1346.5 counts at code 24 into the window of 1024 to 1088 counts, which covers the untrimmed spread of 827.5 to 1266 counts over the specified ranges (design review, R19) with margin. The trim acts on the capacitor, so test mode moves with normal mode and the ramp currents are the same at every code.

TRIM5 to TRIM0 are static. The controller copies ``trim_code`` into its trim register on every idle clock, holds it from start to done, and resets it to 24. The tester reads the test-mode conversions at 0.2 and 0.8 V at code 24, chooses the code with ``tester/trim.py`` (``tester/README.rst``, section Slope trim) and writes it to ``trim_code``.

The ``model`` bench does the same at each corner on the whole converter with the controller in d_cosim, and then converts 0 V and 1.2 V (and 0.3, 0.6 and 0.9 V) in normal mode at the chosen code. The ``trim`` bench does the trim and the full scale alone at the two range crossings. In the clean-clone run of ``.ci/run`` on commit fe3ba53 they gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Counts at code 24, from test mode
     - Code
     - Counts, 0 to 1.2 V, trimmed
     - Code at 0 V
     - Code at 1.2 V
   * - tt
     - 1040
     - 26
     - 1046
     - 6
     - 1052
   * - ss_cold
     - 1264
     - 3
     - 1053.5
     - 6
     - 1060
   * - ff_hot
     - 824
     - 59
     - 1056
     - 7
     - 1063
   * - ff_hot at -20 C
     - 816
     - 61
     - 1065
     - 6
     - 1071
   * - ss_cold at 110 C
     - 1248
     - 5
     - 1070.5
     - 7
     - 1077

Every trimmed part lies in the window (rows ``fs_counts``, ``fs_counts_fast_cold`` and ``fs_counts_slow_hot``, 1024 to 1088). A 1.2 V input stays inside the count window of 1536 at every code that the trim can choose. The choice aims below 1088 counts, the test-mode reading can miss by about 31, and the pedestal and the lag add about 20, which leaves some 400 counts spare.

RREF is 115.2 kOhm of rppd in series with 9.9 kOhm of rhigh. The two materials' temperature coefficients (about +170 and -2300 ppm/K) cancel to first order, and what is left is their second-order terms. ``gain_drift`` reads the normal-mode slope of a typical part at -20, 27 and 110 C in one run, and gave the figures below in the same CI run. The capacitor's share (cap_cmim, about 3.6 ppm/K) is included, because the bench ramps the real capacitor.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Slope against 27 C
     - Limit (project)
   * - -20 C
     - -0.206%
     - +/- 0.3%
   * - 110 C
     - -0.226%
     - +/- 0.3%

After a two-point calibration at 27 C a drift of 0.2% moves a 1.2 V reading by about 2 codes at either end of the temperature range.

Not met
-------

- The test-mode code at 0.5 V is 56 at tt, inside 50 to 56 but not at its centre, 53. The default trim code keeps the slope that the code was locked at. Reaching 53 would need a slope about 4.6% lower at the default code, or a larger test-mode zero constant, which would clip a 0 V test-mode conversion at ff_hot.
- The tester's slope screens still span the untrimmed range, so on a trimmed part they catch only gross faults.
- The second, higher input range referred to the supply is not built yet.
- Linearity and transition noise are model figures, with tables from transistor runs at the same corner. On transistors the part converts five inputs in normal mode at every corner, and no transistor-level sweep of the whole range was run.
- Noise figures are .noise estimates. The comparator's is taken at its trip point, the first stage's output referred to the input with its 1 kHz gain, and the ramp's from the density of its output current from 1 Hz. ngspice has no periodic noise analysis.
- The calibrated accuracy is shown on tester records made by the model of an ideal, noise-free part, not on transistors.
- The noise of a high-impedance source is not in the noise figures, which have VIN through 1 kOhm.

Plots
-----

.. image:: ramp_current.png

.. image:: comparator_noise.png

.. image:: layout_comparator.png

.. image:: layout_swap_network.png

The linearity, ramp-current and noise curves are made by ``scripts/plot_datasheet.py`` from the run folders of the clean-clone run of ``.ci/run`` on commit fe3ba53. The layouts come from the built GDS (``scripts/plot_layout.py``). ``make plots`` redraws all of them from the last ``signoff run``.
