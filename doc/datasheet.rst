sokdiagamp
==========

Self-calibrating fully differential amplifier, gain of 4, SKY130
-----------------------------------------------------------------

sokdiagamp buffers the laser-bias sense voltage and the monitor-photodiode signal of an optical-link transceiver into the 2 pF sampling capacitors of the on-chip diagnostics ADC. It is an inverting amplifier with a closed-loop gain of 4, so outp - outn = -4 (inp - inn). A folded-cascode OTA with a weak-inversion pfet input pair drives the input, feedback and level-shift resistors, and current-steering common-mode feedback holds the output common mode at vref. After each rising en, a calibration controller nulls the input offset through a 9-bit trim DAC into the OTA's folding nodes, deciding with a StrongARM comparator behind a lowpass and swap switches, and then stops its own clock. The circuit uses nfet_01v8, nfet_01v8_lvt, pfet_01v8 and res_high_po, and runs from one supply of 1.62 to 1.98 V over -40 to 95 C.

.. code-block:: text

                 +------------------------------- sda_core (drawn) -----------------+
   inp --Rin--+--|--+                                                               |
              |  |  |  sda_ota: folded cascode  ----+---- Rf ----+                  |--+-- outp -- 2 pF
              |  |  +- pfet pair, weak inversion    |            |                  |  |
   inn --Rin--+--|--+                          foldp, foldn   sda_cmfb <- vref      |--+-- outn -- 2 pF
        Rg to vss|                                  ^          (current steering)   |  |
                 +----------------------------------|-------------------------------+  |
                                                    |                                  |
   iref -> sda_bias    sda_trim_dac (9 bit) <-------+      sda_lowpass -> sda_swap -> sda_strongarm
                            ^ therm, bin                                                   | cmp
   clk, en ---------> sda_cal (SystemVerilog) <---------------------------------------------+
                            |-> bias_en, clk_cmp, swap, done

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V, shared by the analog blocks and the logic
   * - vss
     - ground
     -
   * - inp, inn
     - input
     - Signal, common mode 0.4 to 0.6 V. Both must be held at 0.5 V from before en rises until done is high.
   * - outp, outn
     - output
     - Differential output at the vref common mode, each for a 2 pF load
   * - vref
     - input
     - Output common-mode reference, 0.8 V, gate load only
   * - iref
     - input
     - Reference current of 5 uA into the pin from a high-impedance source
   * - en
     - input
     - Enable. A falling en resets the controller and turns the bias off. A rising en starts a calibration.
   * - clk
     - input
     - Free-running 1 MHz clock
   * - done
     - output
     - High once the calibrated code is loaded and the comparator clock is stopped

Operation
---------

Power-up
   Hold en low while the supply ramps and for at least 3 clock cycles after it, with both inputs at 0.5 V.

Calibration
   On the rising en, the controller releases through a two-flop synchroniser on clk, turns the bias on and waits 32 cycles at code 256 with the comparator clock stopped. It then runs two binary searches of 9 bits, the first with the comparator straight and the second with its inputs exchanged and its decisions inverted. Each bit takes 3 settling cycles and the majority of 7 decisions. Both searches keep the largest code below their crossing, so the controller loads the centre of the two codes, their sum plus one at half-step resolution with the least significant bit on the trim DAC's half-step cell. The comparator's own offset cancels, and the residual lies within half a step either way. It raises done 216 cycles after the release. It then stops the comparator clock and its own sequencer, and only the synchroniser keeps running. The signal may be applied once done is high.

Recalibration
   A calibrated code holds the offset near the temperature and supply at which it was found. Cycle en, with both inputs at 0.5 V, once the die temperature has moved by 5 K or the supply by 0.1 V since the last calibration. A falling en at any time resets the controller at once, and the next rising en calibrates again.

Characteristics
---------------

The table gives every row of the specification and the project's own rows from the clean-clone CI run of 2026-12-28, started at 16:36 UTC on commit acfc83c, generated from its report by ``python3 doc/tables.py results-rst``. Input-referred figures are the differential output divided by 4.00. Worst at names the corner, and the mismatch sample or input common mode, of the figure printed. The Source column gives what the row's bench simulates: the extracted core or the core from its schematic leaves with the extraction's wire loads (schematic), with the other blocks as schematics, the real-number model, the controller's RTL, or the routed controller; the list of rows that build the core from its schematic leaves is kept by hand in doc/tables.py. Rows marked stretch gate nothing.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Worst at
     - Status
     - Source
   * - function_typical
     - at most 0
     - 0
     - tt_1v80_27
     - met
     - schematic
   * - function
     - at most 0
     - 0
     - tt_1v80_27
     - met
     - schematic
   * - power
     - at most 300
     - 280.537 uW
     - tt_1v80_27
     - met
     - schematic
   * - offset
     - at most 250
     - 86.335 uV
     - ss_1v62_m40 sample 5
     - met
     - schematic
   * - trim_span
     - at least 24
     - 31.394 mV
     - ff_1v98_m40
     - met
     - extracted core
   * - trim_monotonic
     - at least 0
     - 0.49002 LSB
     - ff_1v98_m40 sample 8
     - met
     - schematic
   * - comparator_noise
     - at most 1
     - 0.1506 steps
     - ff_1v98_m40
     - met
     - extracted core
   * - gain
     - at least 3.84, at most 4.16
     - 3.917269
     - ff_1v98_m40 vicm=0.4
     - met
     - extracted core
   * - thd
     - at most -60
     - -79.4578 dBc
     - ss_1v62_95 vicm=0.4
     - met
     - extracted core
   * - noise
     - at most 180
     - 154.78 nV/rtHz
     - ss_1v62_95
     - met
     - extracted core
   * - output_cm
     - at most 15
     - 9.531785 mV
     - ss_1v62_m40 sample 5
     - met
     - schematic
   * - cm_ugf_ratio
     - at least 0.7
     - 1.745
     - ss_1v62_m40
     - met
     - extracted core
   * - dm_phase_margin
     - at least 55
     - 81.43 deg
     - ff_1v98_m40 vicm=0.4
     - met
     - extracted core
   * - cm_phase_margin
     - at least 55
     - 63.62 deg
     - ff_1v98_m40
     - met
     - extracted core
   * - startup
     - at most 20
     - 10.7 us
     - ss_1v62_m40
     - met
     - extracted core
   * - model_agreement
     - at most 1
     - 0 codes
     - tt_1v80_27
     - met
     - model and schematic
   * - logic_bench
     - at most 0
     - 0
     - tt_1v80_27
     - met
     - RTL and model
   * - logic_reset
     - at most 0
     - 0
     - tt_1v80_27
     - met
     - RTL
   * - flow_setup
     - at least 0
     - 192.24 ns
     - tt_1v80_27
     - met
     - routed logic
   * - flow_hold
     - at least 0
     - 0.192 ns
     - tt_1v80_27
     - met
     - routed logic
   * - flow_violations
     - at most 0
     - 0
     - tt_1v80_27
     - met
     - routed logic
   * - offset_held
     - at most 250
     - 117.1 uV
     - ss_1v62_m40 sample 5
     - met
     - schematic
   * - summing_loop_margin
     - at least 55
     - 68.37 deg
     - ss_1v62_m40
     - met
     - schematic
   * - trim_step
     - at most 190
     - 150.09 uV
     - ss_1v62_95
     - met
     - extracted core
   * - model_trim_step
     - at most 190
     - 142.4 uV
     - tt_1v80_27
     - met
     - model and schematic
   * - decision_noise
     - at most 0.6
     - 0.4667 steps
     - ss_1v62_95
     - met
     - extracted core
   * - lowpass_settling
     - at most 0.5
     - 0.245536 steps
     - ss_1v62_95
     - met
     - extracted core
   * - output_cm_input_range
     - at most 15
     - 10.91291 mV
     - ff_1v98_m40 vicm=0.4 sample 12
     - met
     - schematic
   * - output_cm_input_range_3sigma
     - at most 15
     - 12.3897 mV
     - ff_1v98_m40 vicm=0.4, 3sigma of 20 samples
     - met
     - schematic
   * - output_cm_tail
     - at most 15
     - 13.13069 mV
     - ff_1v98_m40 vicm=0.4 sample 110
     - met
     - schematic
   * - output_cm_tail_3sigma
     - at most 15
     - 14.07847 mV
     - ff_1v98_m40 vicm=0.4, 3sigma of 200 samples
     - met
     - schematic
   * - output_cm_drawn
     - at most 15
     - 5.783355 mV
     - ff_1v98_m40 vicm=0.4
     - met
     - extracted core
   * - untrimmed_offset
     - no limit
     - 2568.4 uV
     - tt_1v80_27 sample 1
     - stretch, measured
     - schematic
   * - thd_stretch
     - at most -70
     - -79.4578 dBc
     - ss_1v62_95 vicm=0.4
     - stretch, met
     - extracted core
   * - noise_stretch
     - at most 130
     - 154.78 nV/rtHz
     - ss_1v62_95
     - stretch, missed
     - extracted core
   * - conversion_mean
     - no limit
     - -47.09823 dB
     - tt_1v80_27, mean of 16 samples
     - stretch, measured
     - extracted core
   * - conversion_sigma
     - no limit
     - 7.078244 dB
     - tt_1v80_27, sigma of 16 samples
     - stretch, measured
     - extracted core
   * - conversion_worst
     - no limit
     - -46.1704 dB
     - tt_1v80_27 sample 1
     - stretch, measured
     - extracted core
   * - core_area
     - no limit
     - 351352.7 um2
     - the bounding box of sda_core
     - stretch, measured
     - layout

Every row is met at every corner. The offset after calibration is 7.5 to 86.3 uV over the 24 samples of the four corners, and 3.8 to 117.1 uV with the code held after 5 K and 0.1 V of drift. The whole-circuit bench, whose inputs are held 2 mV apart until the tone, is left with -66.1 to -31.7 uV by its full calibration at the nominal sample of the four corners. The output common mode stays within 9.53 mV of vref over the tone at 0.5 V, and within 10.91 mV at 0.4 and 0.6 V, in every one of 20 mismatch samples a corner (schematic, mean plus three sigma at most 12.39 mV). Over 200 mismatch samples at ff_1v98_m40 and 0.4 V it stays within 13.13 mV, with a mean plus three sigma of 14.08 mV, and the extracted core's nominal sample stays within 5.79 mV at 0.4, 0.5 and 0.6 V. Over 200 samples at ss_1v62_m40 and 0.4 V, a run outside CI, it stays within 12.29 mV, with a mean plus three sigma of 12.08 mV (make cm-tail of 2026-12-28 from 16:28 UTC on commit 53bd719, schematic). Start-up after en or a supply ramp takes at most 10.7 us. THD and noise meet their limits at every corner, and noise misses the 130 nV/rtHz stretch figure at the hot slow corner. conversion_worst has no limit, so the table gives its first sample; its 16 values run from -65.9 to -37.9 dB.

Statistics
----------

Conversion gain from differential to common-mode output, over fixed-seed mismatch samples of the transistors:

.. list-table::
   :header-rows: 1

   * - Run
     - Source
     - Corner
     - Samples
     - Mean (dB)
     - Sigma (dB)
     - Worst (dB)
   * - CI run, 2026-12-28 16:36 UTC (conversion bench)
     - extracted core
     - tt_1v80_27
     - 16
     - -47.10
     - 7.08
     - -37.9
   * - mismatch record, 2026-12-26 (doc/mismatch.rst)
     - schematic
     - tt_1v80_27
     - 32
     - -47.68
     - 7.7
     - -35.0
   * - mismatch record, 2026-12-26 (doc/mismatch.rst)
     - schematic
     - ss_1v62_m40
     - 32
     - -47.58
     - 9.39
     - -34.46

Offset after calibration with noise, from the model (``make sweep`` of 2026-12-26 from 16:53 UTC, doc/sweep.rst): at each corner 200 input offsets spread evenly over the whole trim span, one seed each, were calibrated with the amplifier's and the comparator's noise on. Each case also draws an input offset per volt of input common mode from the Rin, Rg and Rf mismatch (12.9 uV sigma per 0.1 V, ``make cm-term``), and its figure is the worst of 0.4, 0.5 and 0.6 V with the code found at 0.5 V, as in the offset row. With noise off, the residual at 0.5 V over the same offsets lies between -0.503 and +0.509 trim step at the four corners, with a mean within 0.01 step of zero.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cases
     - Mean at 0.5 V (uV)
     - Sigma at 0.5 V (uV)
     - Largest, three common modes (uV)
     - Above 250 uV
   * - tt_1v80_27
     - 200
     - -0.7
     - 44.6
     - -125.5
     - 0
   * - ss_1v62_95
     - 200
     - -3.2
     - 49.1
     - -132.7
     - 0
   * - ss_1v62_m40
     - 200
     - -2.4
     - 43.9
     - -121.6
     - 0
   * - ff_1v98_m40
     - 200
     - 2.6
     - 42.1
     - 116.5
     - 0

The model's trim cells and offset are those of the nominal circuit at each corner, and the model leaves out the comparator's kickback and the DAC's mismatch, so these spreads are smaller than those of the transistor samples in the offset row.

The drawn core, sda_core (the OTA, the common-mode loop and the resistors), measures 351352.7 um2 by its bounding box, in the CI run above and in its sign-off of the core alone (``signoff run signoff/sda_core.toml``, extracted layout). That run also matched 218 devices and 15 ports by LVS, found no DRC violation in Magic or KLayout (antenna and density rules not run), and gave a closed-loop gain of the extracted core of 3.9171 to 3.9586 over the four corners at 0.4 and 0.6 V of input common mode. The other blocks are not drawn.

Curves
------

The curves are drawn by doc/curves.py. The loop, spectrum and common-mode curves were drawn from the tt_1v80_27 run folders of the loops, thd and cm benches of the CI run above (``python3 -m doc.curves --loops RUN/spec/loops/tt_1v80_27 --thd RUN/spec/thd/tt_1v80_27_vicm_0.4 --cm RUN/spec/cm/tt_1v80_27_sample_*``, the command that ``make bench-curves`` runs on runs of its own), and each title names its corner and source.

.. figure:: curves/dm_loop.png

   Differential loop gain and phase, extracted core, tt_1v80_27: unity-gain frequency 0.98 MHz, phase margin 84.0 degrees.

.. figure:: curves/cm_loop.png

   Common-mode loop gain and phase, extracted core, tt_1v80_27: unity-gain frequency 2.09 MHz, phase margin 67.0 degrees.

.. figure:: curves/spectrum.png

   Output spectrum at 1.0 Vpp differential and 10 kHz, extracted core, tt_1v80_27, 0.4 V input common mode: THD -88.3 dBc over harmonics 2 to 9.

.. figure:: curves/output_cm.png

   Output common mode less vref over the 1.0 Vpp tone, core from its schematic leaves with the extraction's wire loads, tt_1v80_27, 8 mismatch samples.

.. figure:: curves/offset_histogram.png

   Input offset before and after calibration, model with noise, 800 cases at the four corners (``make sweep`` of 2026-12-26).

.. figure:: ../layout/sda_core.png

   The drawn core, sda_core, drawn from its GDS by layout/picture.py (``make picture``) from the layout of commit ee493a8.

Real-number model
-----------------

model/sda_amp_model.sv is a real-number SystemVerilog model of the amplifier and its comparator path, for runs too long for transistors. The controller's RTL drives it unchanged, in Icarus. Every STEP (10 ns by default) the differential output v_od and the common-mode output v_oc move toward their targets along single poles, integrated exactly over the step:

.. code-block:: text

   v_od -> V_trim(code) - A (v_inp - v_inn + v_n)           time constant tau_dm
   v_oc -> V_ref + dV_cm                                      time constant tau_cm
   V_trim(code) = V_256 + sum_i w_i (t_i(code) - t_i(256)) + sum_j b_j bin_j(code)
   v_f  -> v_od                                               time constant tau_lp
   cmp  = (+-v_f + V_os + n_cmp > 0) at each rising clk_cmp, with - while swap is high

Both targets are 0 while bias_en is low. t_i and bin_j are the controller's thermometer and binary bits, and w_i and b_j are the output steps of the 31 unary and 4 binary cells of the trim DAC of the sample at hand. With noise on, v_n is white input noise of density e_n, drawn afresh every step with a sigma of e_n / sqrt(2 STEP), and n_cmp is a Gaussian draw of sigma sigma_cmp at each decision. The generator is seeded, so a run repeats. The parameter file gives one name and value a line.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Taken from
   * - gain
     - A, closed-loop differential gain
     - operating points of the whole circuit at code 256 with 0 and 2 mV between the inputs
   * - vref, cm_error
     - V_ref and dV_cm, the static output common mode
     - the same operating point
   * - offset_middle
     - V_256, the differential output at code 256 with the inputs shorted
     - the same operating point
   * - therm_weight0 to 30, bin_weight0 to 3
     - w_i and b_j
     - 35 operating points, each with one cell of code 256 switched over
   * - tau_dm, tau_cm
     - closed-loop time constants, 1/(2 pi f_3dB)
     - .ac of the amplifier in its fixture, differential input and vref
   * - tau_lowpass
     - the comparator path filter
     - the same .ac, from outp and outn to the lowpass outputs
   * - noise_density
     - e_n, input-referred
     - .noise of the amplifier at 10 kHz
   * - offset_comparator, noise_comparator
     - V_os and sigma_cmp at the StrongARM inputs
     - the StrongARM held in its integration phase: the input that balances its pair's currents, and its .noise weighted by the measured integration window

The model bench (bench/model.py, bench model of signoff/sokdiagamp.toml) takes these figures at its corner through signoff's models and netlists, runs one transistor calibration of the whole circuit with the core from its schematic leaves, runs the model's calibration with noise off, and prints the two final codes and model.code_error, their difference. The held-code operating points use the same circuit as the transistor calibration, so the trim DAC's cells and the amplifier's offset are those of the run's own sample. The StrongARM's offset and noise come from a copy in the comparator bench's fixture, so at a mismatch sample they are that copy's draw, not those of the comparator in the calibrated circuit. The model_agreement row runs at the nominal sample of each corner. The model leaves out the amplifier's distortion, its flicker noise, the kickback of the comparator onto the lowpass, and the shift of the offset over input common mode.

In the CI run of 2026-12-27 at 19:27 UTC the model's code and the transistor calibration's agreed exactly at all four corners (code 255.5, with the half-step cell). The mean trim step that the model takes from its cells is 124.9 to 151.8 uV over the corners in the same run, and the row model_trim_step holds it at tt_1v80_27 (142.4 uV, at most the offset budget's 190 uV), so that a circuit fault in the trim DAC moves a figure of the model: the planted fault dac_unit_length_model gives 270.3 uV there.
