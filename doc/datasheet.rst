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
   On the rising en, the controller releases through a two-flop synchroniser on clk, turns the bias on and waits 32 cycles at code 256 with the comparator clock stopped. It then runs two binary searches of 9 bits, the first with the comparator straight and the second with its inputs exchanged and its decisions inverted. Each bit takes 3 settling cycles and the majority of 7 decisions. The controller loads the average of the two codes, rounded half up, so that the comparator's own offset cancels, and raises done 216 cycles after the release. It then stops the comparator clock and its own sequencer, and only the synchroniser keeps running. The signal may be applied once done is high.

Recalibration
   A calibrated code holds the offset near the temperature and supply at which it was found. Cycle en, with both inputs at 0.5 V, once the die temperature has moved by 5 K or the supply by 0.1 V since the last calibration. A falling en at any time resets the controller at once, and the next rising en calibrates again.

Characteristics
---------------

RESULTS

Statistics
----------

STATISTICS

Curves
------

CURVES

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

The model bench (bench/model.py, bench model of signoff/sokdiagamp.toml) takes these figures at its corner through signoff's models and netlists, runs one transistor calibration of the whole circuit with the core from its schematic leaves, runs the model's calibration with noise off, and prints the two final codes and model.code_error, their difference. The held-code operating points use the same circuit as the transistor calibration, so the trim DAC's cells and the amplifier's offset are those of the run's own sample. The model leaves out the amplifier's distortion, its flicker noise, the kickback of the comparator onto the lowpass, and the shift of the offset over input common mode.

MODEL_RESULTS
