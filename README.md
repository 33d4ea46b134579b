# sokdiagamp

sokdiagamp is a self-calibrating, fully differential amplifier with a closed-loop gain of 4 on SKY130. It buffers the laser-bias sense voltage and the monitor-photodiode signal of an optical-link transceiver into the 2 pF sampling capacitors of the on-chip diagnostics ADC. A folded-cascode OTA with a weak-inversion pfet_01v8 input pair at 36 uA of tail current drives input and feedback resistors of 191 and 780 kOhm, with level-shift resistors Rg of 292 kOhm (schematic, `make feedback-strings` at tt_1v80_27 on 2026-12-26: 191.19, 779.74 and 292.40 kOhm with 0.1, 0.3 and 0.5 V across each string, since the kit's res_high_po has no voltage coefficient in ngspice). The tail is 36 uA rather than the specification's 20 uA, because with the 0.9 MOhm feedback load and the kit's gm/Id of about 17 /V a 20 uA tail leaves a loop gain near 24 and about 4 % of gain error. Its output common mode is held at Vref (0.8 V) by current-steering common-mode feedback: two degenerated nfet_01v8_lvt pairs compare each output with Vref, a level-shifted pfet mirror sums their steered currents into a diode-connected nfet, and that diode drives the controlled sinks of the OTA. After enable, a SystemVerilog controller nulls the input offset through a 9-bit trim DAC into the folding nodes, deciding with a StrongARM comparator behind a lowpass and swap switches, and then stops its clock. The supply is 1.62 to 1.98 V over -40 to 95 C.

```
            200 ohm (bench mux)
 inp ------/\/\-- Rin 191k --+------------ Rf 780k ------------+-- outp --+-- 2 pF (ADC)
                             |                                 |          |
                        vinn +--Rg 292k-- vss                  |     sda_lowpass (RC, 0.87 us)
                             |  +--------------------------+   |          |
                             +--| -   sda_ota            + |---+     sda_swap (straight / exchanged)
                             +--| +   folded cascode     - |---+          |
                        vinp |  |   PMOS pair, weak inv.   |   |     sda_strongarm -- cmp --+
                             +--+--^------^---------^------+   |          ^ clk_cmp         |
 inn ------/\/\-- Rin 191k --+     |      |         | cmctl    +-- outn --+-- 2 pF          |
                             +-----|------|-- Rf 780k ---------+                            |
                        Rg 292k    | foldp| foldn   sda_cmfb <- outp, outn, vref 0.8 V      |
                                   |      |                                                 |
                              sda_trim_dac <== therm[30:0], bin[3:0] <== sda_cal (SV) <=====+
                                                                     ^ clk 1 MHz, en
 iref (bench) -> sda_bias -> vbp vbpc vbnc vbn vbdac;  bias_en <== sda_cal;  done ==>
```

The stage is inverting, so outp - outn = -4 (inp - inn); gain figures are magnitudes. Input-referred figures are the differential output divided by 4.00. The datasheet for a user of the IP, with its ports, operation, every row's figure, its curves and the real-number model, is doc/datasheet.rst.

## Results

The figures below are the worst of each row in the clean-clone CI run of 2026-12-28 started at 16:36 UTC on commit acfc83c (`.ci/run` under env -i with PATH="/usr/local/bin:$(getconf PATH)", so that the distribution's python3 comes first, and an empty HOME), generated from its report by `python3 doc/tables.py results RUN`. signoff/crossings.toml, signoff/sda_core.toml and signoff/sokdiagamp.toml each ended in SIGNOFF PASS: all 32 rows of signoff/sokdiagamp.toml were met and all 6 of its planted faults were caught, and all 4 rows of signoff/crossings.toml were met. The commits after acfc83c change only documents, the curves, two comments in sda_trim_dac's schematic (its netlist is identical) and the log parsing of bench/cm_terms.py, which is not a CI bench and prints the same table. Source says what each bench simulates: the extracted core, or the core from its schematic leaves with the drawn core's wire loads (schematic), with the other blocks as schematics.

| Row | Limit | Figure | Worst at | Status | Source |
|---|---|---|---|---|---|
| function_typical | at most 0 | 0 | tt_1v80_27 | met | schematic |
| function | at most 0 | 0 | tt_1v80_27 | met | schematic |
| power | at most 300 | 280.537 uW | tt_1v80_27 | met | schematic |
| offset | at most 250 | 86.335 uV | ss_1v62_m40 sample 5 | met | schematic |
| trim_span | at least 24 | 31.394 mV | ff_1v98_m40 | met | extracted core |
| trim_monotonic | at least 0 | 0.49002 LSB | ff_1v98_m40 sample 8 | met | schematic |
| comparator_noise | at most 1 | 0.1506 steps | ff_1v98_m40 | met | extracted core |
| gain | at least 3.84, at most 4.16 | 3.917269 | ff_1v98_m40 vicm=0.4 | met | extracted core |
| thd | at most -60 | -79.4578 dBc | ss_1v62_95 vicm=0.4 | met | extracted core |
| noise | at most 180 | 154.78 nV/rtHz | ss_1v62_95 | met | extracted core |
| output_cm | at most 15 | 9.531785 mV | ss_1v62_m40 sample 5 | met | schematic |
| cm_ugf_ratio | at least 0.7 | 1.745 | ss_1v62_m40 | met | extracted core |
| dm_phase_margin | at least 55 | 81.43 deg | ff_1v98_m40 vicm=0.4 | met | extracted core |
| cm_phase_margin | at least 55 | 63.62 deg | ff_1v98_m40 | met | extracted core |
| startup | at most 20 | 10.7 us | ss_1v62_m40 | met | extracted core |
| model_agreement | at most 1 | 0 codes | tt_1v80_27 | met | model and schematic |
| logic_bench | at most 0 | 0 | tt_1v80_27 | met | RTL and model |
| logic_reset | at most 0 | 0 | tt_1v80_27 | met | RTL |
| flow_setup | at least 0 | 192.24 ns | tt_1v80_27 | met | routed logic |
| flow_hold | at least 0 | 0.192 ns | tt_1v80_27 | met | routed logic |
| flow_violations | at most 0 | 0 | tt_1v80_27 | met | routed logic |
| offset_held | at most 250 | 117.1 uV | ss_1v62_m40 sample 5 | met | schematic |
| summing_loop_margin | at least 55 | 68.37 deg | ss_1v62_m40 | met | schematic |
| trim_step | at most 190 | 150.09 uV | ss_1v62_95 | met | extracted core |
| model_trim_step | at most 190 | 142.4 uV | tt_1v80_27 | met | model and schematic |
| decision_noise | at most 0.6 | 0.4667 steps | ss_1v62_95 | met | extracted core |
| lowpass_settling | at most 0.5 | 0.245536 steps | ss_1v62_95 | met | extracted core |
| output_cm_input_range | at most 15 | 10.91291 mV | ff_1v98_m40 vicm=0.4 sample 12 | met | schematic |
| output_cm_input_range_3sigma | at most 15 | 12.3897 mV | ff_1v98_m40 vicm=0.4, 3sigma of 20 samples | met | schematic |
| output_cm_tail | at most 15 | 13.13069 mV | ff_1v98_m40 vicm=0.4 sample 110 | met | schematic |
| output_cm_tail_3sigma | at most 15 | 14.07847 mV | ff_1v98_m40 vicm=0.4, 3sigma of 200 samples | met | schematic |
| output_cm_drawn | at most 15 | 5.783355 mV | ff_1v98_m40 vicm=0.4 | met | extracted core |
| untrimmed_offset | no limit | 2568.4 uV | tt_1v80_27 sample 1 | stretch, measured | schematic |
| thd_stretch | at most -70 | -79.4578 dBc | ss_1v62_95 vicm=0.4 | stretch, met | extracted core |
| noise_stretch | at most 130 | 154.78 nV/rtHz | ss_1v62_95 | stretch, missed | extracted core |
| conversion_mean | no limit | -47.09823 dB | tt_1v80_27, mean of 16 samples | stretch, measured | extracted core |
| conversion_sigma | no limit | 7.078244 dB | tt_1v80_27, sigma of 16 samples | stretch, measured | extracted core |
| conversion_worst | no limit | -46.1704 dB | tt_1v80_27 sample 1 | stretch, measured | extracted core |
| core_area | no limit | 351352.7 um2 | the bounding box of sda_core | stretch, measured | layout |

The offset row's 24 values lie between 7.5 and 86.3 uV, and offset_held's between 3.8 and 117.1 uV; the untrimmed offsets lie between 1.04 and 3.80 mV. The tb's full calibration leaves -40.1, -62.6, -66.1 and -31.7 uV at tt_1v80_27, ss_1v62_95, ss_1v62_m40 and ff_1v98_m40 (tb.offset_uv, nominal sample, with its inputs held 2 mV apart). Start-up takes 10.04 to 10.7 us over the four corners. At the crossings of 1.62 and 1.98 V with -40 and 95 C that the locked corners leave out, the output common mode over the tone stays within 5.63 mV on the schematic and 5.55 mV on the extracted core at the nominal sample, worst at ff_1v98_95 and 0.4 V (signoff/crossings.toml in the same run). Over 20 mismatch samples at 0.4 and 0.6 V at those nine crossings it stayed within 10.5 mV on the schematic, worst at ff_1v98_95 and 0.4 V, with a mean plus three sigma of at most 13.5 mV, at ss_1v98_m40 and 0.6 V (a signoff sim of the cm bench of 2026-12-28 from 01:50 UTC on commit 33250b1, before the trim DAC's sinks changed, with a configuration of those crossings that is not kept in the project and not run in CI, 168.2 CPU minutes on this machine); it was not run again on this circuit. Over 200 mismatch samples at ss_1v62_m40 and 0.4 V, a run outside CI, the worst sample reads 12.29 mV and the mean plus three sigma 12.08 mV (make cm-tail on commit 53bd719, 2026-12-28 from 16:28 UTC, schematic, doc/cm_tail.rst). At ff_1v98_m40 and 0.4 V the extracted core's static output common mode (cm_drawn.static_error_mv, -1.62 mV) agreed with the schematic's (-1.57 mV) within 0.06 mV at the nominal sample (cm_drawn run of 2026-12-28 at 01:05 UTC and a copy of the cm deck, before the trim DAC's sinks changed); the other corners were not compared again after the change of the cmctl diode.

## CI time

The CI run above took 42 minutes on this machine (8 cores of an AMD EPYC): about 2.2 minutes to install, build and run the unit tests and controller checks, 3.2 for signoff/crossings.toml, 1.1 for signoff/sda_core.toml, 30.9 for the benches of signoff/sokdiagamp.toml and 4.5 for its planted faults, with nothing else running. The landing of 7679d79 took 40 minutes on the submitting machine before its startup row failed. The CI budget of sokdiagamp architecture (section Budgets) is at most 400 CPU minutes of benches and 70 minutes on 8 cores with the tb converged; the specification aims at 30 minutes (signoff/pending, ci_time). CPU minutes of each bench, from `python3 doc/tables.py cpu RUN` (each run is one single-threaded ngspice or script, so its wall time with no more runs than cores is its CPU time; a corner's minutes add up its mismatch samples and input common modes):

| Bench | ff_1v98_m40 | ss_1v62_95 | ss_1v62_m40 | tt_1v80_27 | Total |
|---|---|---|---|---|---|
| cal | 21.28 (6 runs) | 19.05 (6 runs) | 17.89 (6 runs) | 21.47 (6 runs) | 79.68 |
| cm | 32.72 (228 runs) | 6.68 (48 runs) | 7.37 (48 runs) | 7.20 (48 runs) | 53.97 |
| cm_drawn | 1.67 (3 runs) | 1.62 (3 runs) | 1.92 (3 runs) | 1.70 (3 runs) | 6.91 |
| comp | 0.76 | 0.60 | 0.75 | 0.70 | 2.81 |
| conversion |  |  |  | 1.36 (16 runs) | 1.36 |
| dac | 1.36 (8 runs) | 20.70 (8 runs) | 1.80 (8 runs) | 14.39 (8 runs) | 38.25 |
| flow |  |  |  | 2.27 | 2.27 |
| gain | 0.49 (2 runs) | 0.18 (2 runs) | 0.60 (2 runs) | 0.56 (2 runs) | 1.84 |
| logic |  |  |  | 0.28 | 0.28 |
| loops | 1.26 (3 runs) | 0.93 (3 runs) | 1.35 (3 runs) | 1.35 (3 runs) | 4.89 |
| model | 4.48 | 3.79 | 4.34 | 4.15 | 16.76 |
| noise | 0.40 | 0.29 | 0.47 | 0.31 | 1.47 |
| reset |  |  |  | 0.00 | 0.00 |
| startup | 1.40 | 1.22 | 1.21 | 1.36 | 5.19 |
| tb | 4.20 | 3.51 | 3.74 | 3.83 | 15.28 |
| thd | 3.77 (2 runs) | 2.35 (2 runs) | 3.30 (2 runs) | 2.93 (2 runs) | 12.34 |
| trim | 0.14 | 0.10 | 0.25 | 0.19 | 0.68 |
| all |  |  |  |  | 244.0 |

The planted faults, from `python3 doc/tables.py faults RUN`: the benches and corners that each reruns, their minutes, and the fault's whole time with its patch and build (faults run side by side):

| Fault | Reruns | CPU minutes of its benches | Whole minutes, with its build |
|---|---|---|---|
| average_rounded_down | logic at tt_1v80_27 | 0.27 | 0.28 |
| bias_startup_open | startup at ff_1v98_m40, ss_1v62_95, ss_1v62_m40, tt_1v80_27 | 8.53 | 4.46 |
| comparator_stuck | tb at tt_1v80_27 | 1.80 | 1.81 |
| dac_unit_length | trim at ff_1v98_m40, ss_1v62_95, ss_1v62_m40, tt_1v80_27 | 1.26 | 0.82 |
| dac_unit_length_model | model at tt_1v80_27 | 4.16 | 4.35 |
| rin_drawn_length | gain at ff_1v98_m40, ss_1v62_95, ss_1v62_m40, tt_1v80_27 | 2.86 | 1.83 |

Rows output_cm_tail and output_cm_tail_3sigma run 180 more cm samples at ff_1v98_m40 than the 20 that output_cm_input_range shares with them, about 26 of the cm bench's 32.7 CPU minutes there. The run took 244.0 CPU minutes of benches and 42 minutes, within the architecture's budget of 400 CPU minutes and 70 minutes and past the specification's aim of 30 minutes (signoff/pending, ci_time). The clean-clone CI run of cf6acab, with the same benches, took 664.2 CPU minutes and 112 minutes on 8 cores of an Intel Xeon at 2.0 GHz, which runs the cm deck about twice as slowly. The dac bench's DC sweeps at 4 of its 32 samples still converge only by gmin stepping at every code (doc/failures.rst, DC sweeps of the trim DAC that need gmin stepping).

Against the CI run of 771c0ac (655 CPU minutes and 106 minutes on 8 cores of a 2.0 GHz Xeon), two changes cut the time. The comp bench's transient carries the lowpass, swap and StrongARM alone, and the amplifier's noise and trim step come from a deck of the extracted core. The bench clock and enable come from 100 ohm with 1 ns transitions into the routed controller's pin capacitance, in place of kit buffers that drove only the co-simulation's input bridge. The tb, which now calibrates at the cal bench's settings, and the model bench's calibration share that fixture. Where a calibration's time points lie and why a quarter of them are rejected is in doc/failures.rst (Calibration time spent where no decision is made).

This machine is not that of the run of 771c0ac, so the benches of 6f3be8b, the commit before these changes, were run on it with `signoff run signoff/sokdiagamp.toml --only spec` on a clean clone, from 08:55 to 09:56 UTC on 2026-12-27, alone on its 8 cores. They took 444.2 CPU minutes and 61 minutes, against 308.9 CPU minutes and 43 minutes for the same benches of 86e11ef in its clean-clone CI run from 07:55 UTC, whose tb calibrates at the converged settings (35.7 CPU minutes against 15.4). CPU minutes of each bench, counted as above:

| Bench | 6f3be8b | 86e11ef |
|---|---|---|
| cal | 251.80 | 176.83 |
| cm | 7.64 | 6.15 |
| comp | 56.17 | 3.60 |
| conversion | 2.23 | 1.93 |
| dac | 12.69 | 10.76 |
| flow | 2.95 | 3.08 |
| gain | 3.71 | 2.38 |
| logic | 0.30 | 0.31 |
| loops | 9.23 | 8.25 |
| model | 46.76 | 34.91 |
| noise | 3.34 | 1.92 |
| reset | 0.00 | 0.00 |
| startup | 12.35 | 7.82 |
| tb | 15.38 | 35.71 |
| thd | 18.54 | 13.93 |
| trim | 1.05 | 1.35 |
| all | 444.2 | 308.9 |

## Offset budget

The offset after calibration has a design target of 200 uV at every corner, every mismatch sample and input common modes of 0.4 to 0.6 V, against the specification's 250 uV. Each term of it is below, with the run that gives its figure.

| Term | Mechanism | Figure | Run |
|---|---|---|---|
| Quantisation | Both searches keep the largest code below their crossing, and the controller loads the centre of the two at half-step resolution, so the residual lies within half a trim step either way. | Half of a 123.1 to 150.1 uV step: 62 to 75 uV. The model's residual over the trim span with noise off lies between -0.503 and +0.509 step, with a mean within 0.01 step of zero. | trim bench in the CI run above (extracted core); `make sweep` of 2026-12-26 from 16:53 UTC (model) |
| Input common mode | Side-to-side mismatch of Rin, Rg and Rf turns the 0.1 V between the calibration's common mode and 0.4 or 0.6 V into offset. | 12.9 uV sigma per 0.1 V, 38.7 uV at 3 sigma (22.1 and 66.2 uV with the kit's reference mismatch coefficients) | `make cm-term` of 2026-12-26 (schematic) |
| Decision noise | The amplifier's noise through the lowpass and the StrongARM's own noise in each decision, reduced by the majority of 7 and the average of two searches. | 0.416 to 0.484 step rms a decision over the four corners behind the 0.87 us lowpass (extracted core), 0.12 to 0.15 step of it the StrongARM's own | comp bench in the CI run above; the model's spread with noise, 42.1 to 49.1 uV sigma at 0.5 V (`make sweep`, run with the earlier 0.5 us lowpass) |
| Drift | A code held 5 K and 0.1 V away from the calibration's temperature and supply. | offset_held 98.1 uV at worst, against 70.5 uV without drift for the same sample (tt_1v80_27 sample 5) | cal bench in the CI run above (schematic core) |
| DAC steps | The local steps between the two searches' codes and the half-step cell's weight. | Smallest step 0.49 LSB over 32 samples; half-step cell 0.50 to 0.52 LSB at tt_1v80_27 | dac bench in the CI run above (schematic core) |
| Solver | A decision inside the solver's tolerance moves the final code. | Over the 12 samples of tt_1v80_27 and ss_1v62_m40, halving the maximum step moved no final code. Tighter tolerances moved one: ss_1v62_m40 sample 5 ends at 227 at reltol 1e-6 and at reltol 1e-5 with abstol 1e-14, vntol 1e-9 and chgtol 1e-17, against 227.5 at the bench's settings, half a step, with 54.5 against 93.1 uV. The record is of the circuits of 2b968f7, before the transistors were described as drawn, and was not made again for this circuit (signoff/pending, solver_record). | doc/solver.rst (doc/solver.py, runs of 2026-12-27 from 06:39 UTC, schematic core) |
| All | | The cal bench's offset over 0.4, 0.5 and 0.6 V: 8.0 to 90.8 uV over 24 samples at the four corners | cal bench in the CI run above (schematic core) |

## Common-mode loop

The loop follows the low-distortion current-steering loop with a diode-connected mirror load of Control of the Common-Mode Component in CMOS Continuous-Time Fully Differential Signal Processing (section 5.4). Each output drives the gate of an nfet_01v8_lvt sense device (W/L = 1000, weak inversion) whose partner sees Vref. The two devices of a pair have their own 7 uA tails, joined by 33 kOhm of res_high_po, which makes the pair linear to about +-0.3 V over the 1.0 Vpp tone. The sense devices' drain currents are summed into a pfet diode whose gate is driven by an nfet_01v8_lvt follower from the summing node, so the node sits one lvt Vgs above the mirror gates and the sense devices stay saturated at the 1.05 V output peak. Each reference device's drain has an 80 um res_high_po load from vdd whose drop at 7 uA puts it within 0.3 V of the summing node (0.12 to 0.30 V above it at the four corners, nominal sample), so drain-induced barrier lowering does not offset the pairs. The mirror copies the sum 1:1 into the cmctl diode, which drives the OTA's controlled sinks at 21 fingers against its 14. Every output-referred current error of the loop reaches the output common mode divided by the loop's transconductance, so the loop's balance is a ratio of counts and its Vds are matched:

- every transistor is described as the layout draws it, one finger's width with mult and m set to the count, because the kit scales each corner's threshold shift by the instance's width;
- the pfet sources of the OTA and the vbp diode are 4/8 fingers, every nfet source on vbn (the reference diode, the vbp branch, the fixed sinks, the detector tails and the follower's sink) is a 3/12 finger of 0.25 uA, and the cmctl diode and the controlled sinks are 1.5/6 fingers, which at the gate area of a 3/3 finger run nearer strong inversion, so a threshold mismatch moves their current less;
- the cmctl diode and the nfet that feeds the vbp diode have an nfet cascode on vbnc, so they see the folding-node voltage of the sinks instead of their own gate voltage or vbp;
- the mirror has 8 fingers a side and 0.15 to 0.22 V of res_high_po source degeneration over the four corners, as much as the follower's sink leaves room for on the level-shifted node at ss_1v62_m40;
- the trim DAC returns I_DAC/2 from each folding node through nfet sinks, so its current, which tracks gm1, does not load the loop; the sinks are mirrored 1:1 from 256 of the DAC's units, so their gate follows vbdac at start-up, and the diode and each sink are 8 fingers of 2/6, so the diode's threshold, which moves both sinks alike, adds 0.38 mV of the root sum below;
- the fixed sinks' count of 37 fingers centres the output common mode over the tone at the four corners; a finger moves it by 3.4 to 4.9 mV (operating points of the cm fixture of 2026-12-27 at 20:45 UTC, nominal sample).

The terms of the mismatch are below: for each transistor the transfer from 1 mV in series with its gate to the static output common mode times the kit's threshold mismatch for its area (pfet_01v8 5.856, nfet_01v8_lvt 5.456, nfet_01v8 3.356 mV um from the kit's models_global.spice, over the root of W L times the finger count, and for nfet_01v8 times the geometry factor that the kit's models_fet.spice applies), and for each resistor of the detector and mirror the transfer of 1 % of its resistance times the kit's body and head mismatch for its size. They are printed by `make cm-terms CORNER=ss_1v62_m40` (bench/cm_terms.sp: operating points of the amplifier fixture with the core from its schematic leaves, nominal sample, inputs shorted at 0.5 V, no tone), run on 2026-12-28 at 16:34 UTC on commit 53bd719. Their root sum at ss_1v62_m40 is 2.63 mV, against a sigma of 2.51 mV of the static error that the logs of make cm-tail's 200 samples at 0.4 V print (run of 16:28 UTC, doc/cm_tail.rst). At tt_1v80_27 and ff_1v98_m40 the root sums are 2.35 and 2.25 mV (`make cm-terms` at those corners, 16:35 UTC, same commit).

| Device | Cell | Type | Count x W/L (um) | Transfer at ss_1v62_m40 | Sigma | Term at ss_1v62_m40 (mV) |
|---|---|---|---|---|---|---|
| MDIODE | sda_cmfb | nfet_01v8 | 14 x 1.5/6 | 4.16 mV/mV | 0.340 mV of Vth | 1.41 |
| MMIRROR | sda_cmfb | pfet_01v8 | 8 x 8/2 | 1.17 mV/mV | 0.518 mV of Vth | 0.61 |
| MSUM | sda_cmfb | pfet_01v8 | 8 x 8/2 | -1.15 mV/mV | 0.518 mV of Vth | -0.60 |
| MTAILSP | sda_cmfb | nfet_01v8 | 28 x 3/12 | -3.20 mV/mV | 0.110 mV of Vth | -0.35 |
| MTAILSN | sda_cmfb | nfet_01v8 | 28 x 3/12 | -3.20 mV/mV | 0.110 mV of Vth | -0.35 |
| MSENSEP | sda_cmfb | nfet_01v8_lvt | 40 x 8/0.32 | -0.49 mV/mV | 0.539 mV of Vth | -0.26 |
| MSENSEN | sda_cmfb | nfet_01v8_lvt | 40 x 8/0.32 | -0.49 mV/mV | 0.539 mV of Vth | -0.26 |
| MREFP | sda_cmfb | nfet_01v8_lvt | 40 x 8/0.32 | 0.48 mV/mV | 0.539 mV of Vth | 0.26 |
| MREFN | sda_cmfb | nfet_01v8_lvt | 40 x 8/0.32 | 0.48 mV/mV | 0.539 mV of Vth | 0.26 |
| MPBRANCH | sda_bias | nfet_01v8 | 80 x 3/12 | 10.27 mV/mV | 0.065 mV of Vth | 0.67 |
| MPDIODE | sda_bias | pfet_01v8 | 40 x 4/8 | 6.24 mV/mV | 0.164 mV of Vth | 1.02 |
| MCMP | sda_ota | nfet_01v8 | 21 x 1.5/6 | -2.07 mV/mV | 0.278 mV of Vth | -0.58 |
| MCMN | sda_ota | nfet_01v8 | 21 x 1.5/6 | -2.07 mV/mV | 0.278 mV of Vth | -0.58 |
| MTAIL | sda_ota | pfet_01v8 | 72 x 4/8 | -3.62 mV/mV | 0.122 mV of Vth | -0.44 |
| MSINKP | sda_ota | nfet_01v8 | 37 x 3/12 | -1.56 mV/mV | 0.096 mV of Vth | -0.15 |
| MSINKN | sda_ota | nfet_01v8 | 37 x 3/12 | -1.56 mV/mV | 0.096 mV of Vth | -0.15 |
| MTOPP | sda_ota | pfet_01v8 | 26 x 4/8 | -1.28 mV/mV | 0.203 mV of Vth | -0.26 |
| MTOPN | sda_ota | pfet_01v8 | 26 x 4/8 | -1.28 mV/mV | 0.203 mV of Vth | -0.26 |
| MSINK_REFERENCE | sda_trim_dac | pfet_01v8 | 256 x 0.42/20 | 0.65 mV/mV | 0.126 mV of Vth | 0.08 |
| MSINK_DIODE | sda_trim_dac | nfet_01v8 | 8 x 2/6 | 1.01 mV/mV | 0.375 mV of Vth | 0.38 |
| MSINK_POSITIVE | sda_trim_dac | nfet_01v8 | 8 x 2/6 | -0.51 mV/mV | 0.375 mV of Vth | -0.19 |
| MSINK_NEGATIVE | sda_trim_dac | nfet_01v8 | 8 x 2/6 | -0.51 mV/mV | 0.375 mV of Vth | -0.19 |
| RSUM | sda_cmfb | res_high_po | 1 x 1.41/56 | -2.74 mV/% | 0.244 % of R | -0.67 |
| RMIRROR | sda_cmfb | res_high_po | 1 x 1.41/56 | 2.82 mV/% | 0.244 % of R | 0.69 |
| RDEGP | sda_cmfb | res_high_po | 1 x 0.35/33 | -0.01 mV/% | 0.635 % of R | -0.00 |
| RDEGN | sda_cmfb | res_high_po | 1 x 0.35/33 | -0.01 mV/% | 0.635 % of R | -0.01 |
| RLOADP | sda_cmfb | res_high_po | 1 x 0.35/80 | -0.04 mV/% | 0.397 % of R | -0.02 |
| RLOADN | sda_cmfb | res_high_po | 1 x 0.35/80 | -0.04 mV/% | 0.397 % of R | -0.02 |
| root sum | | | | | | 2.63 |

## Drawn core

sda_core is drawn as one layout by layout/sda_core.tcl, a Magic script that places the kit's own device procedures for every transistor and res_high_po segment in regular rows and joins them with straight metal. A table at its top holds every device's size and connections as in the schematics, and a list below it gives the rows, so a new size or a new device is an edit of a line or two. The input pair is common-centroid, in the order MINP, MINN, MINN, MINP of ten fingers each, in a well on its common source, with a quarter of the tail source on each side. MTOPP and MTOPN are split in halves that cross over two rows. Each side's controlled sink is split in thirds between two of the four parts of its fixed sink (9, 9, 9 and 10 fingers), whose other two parts share the next row with a quarter of the follower's sink, and the summing-node capacitor sits beside the cmctl diode. The detector pairs are interdigitated part by part, and their tails in quarters over two rows a side, the sense and reference tails alternating in opposite order in the two rows. The feedback strings are res_high_po units of w 1.41: Rin five parallel strings of ten 413.87 um units a side, Rg three strings of nine 422 um units and Rf eight 422 um units in series. They share one row, in which each side's Rin and Rg units are interleaved unit by unit with the other side's twins in ABBA order, with two dummies on vss at each end. Rf's units sit in four identical n-wells in ABBA order, each tied to the output that its string drives and closed by a dummy at each end, so that the body capacitance along Rf is driven from the output instead of loading the OTA inputs. The DM phase margin that this frees pays for the wider units, whose side-to-side mismatch moves the offset by 12.9 uV sigma per 0.1 V of input common mode (`make cm-term` of 2026-12-26, schematic, with the mismatch that the simulated models draw; 22.1 uV with the coefficients of the kit's reference models). Each output carries about 1.5 pF, most of it to vss through the wells of its Rf string (the table of wiring capacitance below), which halves the DM unity-gain frequency. The degeneration resistors are drawn as two segments of 16.5 um in series, and the reference devices' load as two of 20 um. The w 1.41 resistors RSUM and RMIRROR sit side by side in one n-well on vdd, tied by its own guard ring, between two dummies on vdd. Every terminal rises on metal3 to a metal2 track in the channel above its row, and the nets that leave their channel run on metal3 trunks along the left edge, where every port is labelled. layout/sda_core.png is drawn from the GDS by layout/picture.py (`make picture`).

The core alone, from `signoff run signoff/sda_core.toml` in the clean-clone CI run above (2026-12-28 from 16:42 to 16:43 UTC on commit acfc83c), which ended in SIGNOFF PASS and caught both planted faults (pair_well_on_supply and rin_segment_length, each by LVS). Every figure below is of the extracted layout, read from the run's report and, for the wires, from its extracted netlist:

| Check | Result |
|---|---|
| DRC, Magic and KLayout | no violation; the run checks no antenna rules and no density rules |
| LVS | 218 devices and 15 ports match |
| Area | 351352.7 um2 by the bounding box |
| Wiring capacitance | 11240 fF in all, counting coupling, in 707 capacitors; no wire resistance is extracted |
| core_gain, extracted | 3.9173 to 3.9587 over the four corners at vicm 0.4 and 0.6 V, worst at ff_1v98_m40 vicm 0.4; met at every corner, with no mismatch simulated |

The wiring capacitance of the nets that set the loops, generated by `make wire-caps CORE_RUN=build/signoff/sda_core` from the same run:

| Net | Role | To vss (fF) | Coupling (fF) | Total (fF) |
|---|---|---|---|---|
| vinp | OTA input | 20.4 | 101.8 | 122.1 |
| vinn | OTA input | 21.3 | 94.1 | 115.3 |
| drivep | OTA output | 10.6 | 87.6 | 98.3 |
| driven | OTA output | 11.4 | 87.7 | 99.1 |
| outp | output | 1448.9 | 164.4 | 1613.3 |
| outn | output | 1421.9 | 165.0 | 1586.9 |
| cmctl | cmctl | 195.9 | 209.6 | 405.5 |
| xcmfb_sum | summing node | 65.6 | 284.9 | 350.6 |
| shift | level-shifted node | 145.0 | 198.1 | 343.1 |

The core is 9.7 times the 36308 um2 of the first drawing (its sign-off of 2026-12-25 at 19:53 UTC), because the loop's pfet sources are 8 um long, its nfet sources on vbn 12 um long and the detector's devices several times larger, and because the feedback strings are w 1.41 units of 414 and 422 um. The benches that judge the rows the specification gives on the extracted core (gain, thd, noise, loops) simulate the extracted core in signoff/sokdiagamp.toml, and so do trim, conversion, startup and cm_drawn, which reads the output common mode of the extracted core at its outputs alone. The comp bench runs its decision transient on the lowpass, swap and StrongARM alone, from sources through 20 kOhm and 2 pF, and takes the amplifier's noise at the lowpass output and the trim step from a deck of the extracted core. The benches of rows that the specification judges on the schematic or on transistors build the core from its schematic leaves with the extraction's wire loads (bench/core_wires.inc, from `make wire-caps`): cm, because the bench reads the detector's devices by name, cal, tb and dac, because a calibration on the extracted core takes several times as long and its operating points converge only by gmin stepping (doc/failures.rst). The noise bench finds its trim code by a binary search of held-code operating points of that schematic-core circuit, the code at which the calibration's two searches centre with an ideal comparator, and runs .noise on the extracted core at that code. The loops bench breaks the DM and CM loops at the ports drivep and driven of the extracted core, which the level above joins to outp and outn, and it measures the summing diode's own loop on a schematic copy of the detector. That copy's cmctl carries only its own diode.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, shared by the analog blocks and the logic |
| vss | ground | |
| inp, inn | input | Signal, common mode 0.4 to 0.6 V. The diagnostics multiplexer holds both at 0.5 V from before en rises until done is high. |
| outp, outn | output | Differential output, common mode at vref, each loaded by the ADC's 2 pF |
| vref | input | Output common-mode reference, 0.8 V; it drives gates only |
| iref | input | Reference current of 5 uA, pushed into the pin from a high-impedance source |
| en | input | Enable. Low during the supply ramp and for at least 3 clock cycles after it. A falling en resets the controller and turns the bias off; a rising en starts a calibration. |
| clk | input | Free-running 1 MHz clock |
| done | output | High once the calibration has loaded its code and stopped the comparator clock |

The blocks and their ports follow the architecture, with these changes. The trim DAC's buses are written bit by bit (therm30 to therm0, bin3 to bin0), since SPICE has no buses. The controller's co-simulation wrapper sda_cal_cosim has one input vector and two output vectors, control[8:0] and therm[30:0], because ngspice's Verilator shim reads output bits with a 32-bit shift, so bits above 31 of a single 40-bit vector alias. The half-step bit is half. The d_cosim instance, its bridges and the kit cells that buffer every logic output sit in spice/sda_logic.spice, which the top level instantiates. The swap switches use nfet_01v8_lvt, whose lower threshold keeps their noise down at ss_1v62_m40. sda_core has two ports more than the architecture gives it: drivep and driven are the OTA outputs, while outp and outn are the nodes that feed Rf and the detector. The top level and every bench but one join each pair, and the loops bench breaks both loops between them, so that it judges the extracted core.

## Operation

Hold en low while the supply ramps and for at least 3 clock cycles after it, with both inputs at 0.5 V. On the rising en, the controller releases through a two-flop synchroniser, turns the bias on and holds code 256 for 32 cycles with the comparator clock stopped. It then runs a binary search with the comparator straight and another with it swapped, 9 bits each, with 3 settling cycles and a majority of 7 decisions a bit. Both searches keep the largest code below their crossing, so it loads the centre of the two codes, their sum plus one at half-step resolution, with the least significant bit on the DAC's half-step cell, which leaves at most half a step either way. It raises done 216 cycles after the release and stops the comparator clock and its own sequencer. The multiplexer may select its signal once done is high. A falling en resets the controller at once, and the next rising en calibrates again.

A calibrated code holds the offset only near the temperature and supply at which it was found. The trim DAC's current follows gm1 of the input pair through its reference, so temperature moves a held code little, but the reference still moves the span by about 0.5 % per 0.1 V of supply, and the calibration leaves up to half a step plus the shift over input common mode. Cycle en, with both inputs at 0.5 V, once the die temperature has moved by 5 K or the supply by 0.1 V since the last calibration. The cal bench checks that window with the code held, at 0.4, 0.5 and 0.6 V (row offset_held). Its figure is in the table of results.

## Controller checks

The self-checking bench (bench/logic_tb.sv, run by bench/logic.sh in Icarus) runs sda_cal around four copies of the real-number model, whose parameters (bench/logic_model.par) are generated from the model bench at tt_1v80_27 by `make logic-par` (bench/logic_par.py); the copies differ only in their comparator offset (as measured, zero, +2.4 mV and -1.7 mV). From each copy's own parameters it works out the code that nulls the offset, the result of each search and their centre in half steps, and checks 22 full calibrations over the trim span (both ends, 1 mV beyond each, zero and seven values between), 11 calibrations that en interrupts in every phase, each followed by a full one, and two en pulses shorter than a clock period that must not release the controller. It also checks, every half cycle, bias_en against a two-flop synchroniser of its own, 7 clk_cmp pulses a bit and none outside the searches, done exactly once 216 cycles after the release, a sequencer that stops after done, and no unknown output. It prints each failure with its case and ends with logic.failures. Each full calibration inside the span must leave a residual within half a trim step, widened by the half-step cell's own error. The planted fault average_rounded_down (the +1 of the sum dropped, so the code lands half a step low) gives 50 failures (logic bench run of 2026-12-26 on a patched copy). With noise off every decision of a bit agrees, so the majority of seven is covered by tests/cal_tb.sv, whose comparator gives three of seven decisions wrongly.

The reset bench (bench/reset_tb.sv, run by bench/reset.sh in Icarus) starts sda_cal from power-up with every flop, latch and input unknown. The clock is unknown for the first 2.3 us and en falls at 0.3 us, so en is low while the supply ramps and for 3 clock cycles after the clock starts. From then on every output bit is checked for x or z at each clock edge and at each output change, through a calibration against a fixed pseudo-random comparator pattern, a falling en and a second calibration. The figure unknown_outputs counts output bits, each bit once however often it is unknown. The bench fails without a figure when the simulation does not build or run, or when done does not rise. Its unit test plants an unreset swap in a copy of the controller and reads 37 unknown bits (swap, therm, bin and half).

flow/run.sh takes sda_cal through the stock OpenROAD-flow-scripts flow for sky130hd (flow/config.mk), routes it and runs the flow's KLayout DRC on the final GDS. The flow repairs at the slow and fast corners of the kit's Liberty (ss_100C_1v60 and ff_n40C_1v95) with 0.2 ns of setup and hold margin. OpenSTA then times the routed database with its extracted parasitics at each corner alone, with the 5 % derate of flow/sda_cal.sdc. The constraints are listed below.

| Item | Constraint |
|---|---|
| clk | 1000 ns, 1 ns of setup and 0.2 ns of hold uncertainty, 1 ns input transitions |
| cmp | 300 ns after the rise of clk_cmp, a generated clock on its port (~clk gated) |
| bias_en, swap, therm, bin, done | 200 ns output delay against clk, 10 fF load |
| en | false path: it resets at once and is released through the two-flop synchroniser |
| sequencer gate (clk and not stop) | inferred clock gating check, 0.5 ns setup and hold |
| clk_cmp gate (not clk and compare_gate) | compare_gate may borrow at most 400 ns, and a 0.5 ns hold data check holds it until clk has risen |

OpenSTA infers no gating check on the clk_cmp gate, whose enable enters an inverted pin, so it is stated as a borrow limit and a data check. write_sdc drops clock gating checks from the flow's stage files, so flow/gating.tcl sets them again before CTS, global routing and the final report. A latch that borrows reports zero slack at its D pin and is left out of the worst setup slack, and the script fails if a latch, gating or data check is missing at either corner. The violation count adds the detailed router's DRC, antenna nets and pins, the KLayout DRC and the slew, capacitance and fanout violations of both corners.

| Figure | Value | Limit | Source |
|---|---|---|---|
| reset.unknown_outputs | 0 | at most 0 | RTL in Icarus |
| flow.setup_slack_ns | 192.109 ns (slow corner, cmp to code) | at least 0 | routed layout |
| flow.hold_slack_ns | 0.207 ns (fast corner) | at least 0 | routed layout |
| flow.violations | 0 | at most 0 | routed layout |

These are from `signoff sim signoff/sokdiagamp.toml reset --corner tt_1v80_27 -j 2` and `signoff sim signoff/sokdiagamp.toml flow --corner tt_1v80_27 -j 2`, run on 2026-12-26 at 06:20 UTC (reset) and 06:23 UTC (flow). The flow took 2.7 CPU minutes on one core.

## Setting up and testing

`make tb` builds the netlists and the controller's library and runs the whole circuit at one corner (`make tb CORNER=ss_1v62_95`): enable, an interrupted calibration, a full calibration, clock stop and a 1.0 Vpp 10 kHz tone. Its calibrations run at the cal bench's solver settings, with the inputs held 2 mV apart until the tone, and it prints the input offset that the full calibration leaves (offset_uv, more than 450 uV is a function error), the supply power, the tone's gain and the count of function errors. `make test` runs the project's own tests and `signoff run` on every configuration in signoff/. Further targets: `make mc CORNER=...` (offset before and after trim, output common-mode error and conversion gain over fixed-seed mismatch samples), `make loops CORNER=...` (loop gain, unity-gain frequency and phase margin of both loops), `make layout` (the drawn core, its own sign-off, and the gain, thd, noise and loops benches on its extracted netlist at `CORNER`), `make picture` (layout/sda_core.png from the GDS), `make reset` (the controller's reset test), `make flow` (the controller through OpenROAD-flow-scripts), `make logic` (the controller's self-checking bench around the model), `make sweep` (long runs of the model at the four corners, recorded in doc/sweep.rst and doc/sweep_offsets.csv, and the offset histogram) and `make curves CORNER=...` (the loops, thd and cm benches and the curves in doc/curves/, then the offset histogram from the sweep's CSV `SWEEP_OFFSETS`, by default doc/sweep_offsets.csv; `make bench-curves` and `make offset-histogram` draw each part alone).

The machine needs ngspice 45 with d_cosim and `vlnggen`, Verilator, Icarus Verilog, xschem, Magic (which draws the core), OpenROAD, Yosys, KLayout and OpenROAD-flow-scripts under FLOW_HOME (default /opt/orfs/flow), python3 with pytest, numpy, matplotlib and PIL, and patch (`make test` installs the distribution's packages python3-pytest, python3-numpy, python3-matplotlib, python3-pil and patch where they are missing, since the distribution's python3 is externally managed and refuses pip) and the SKY130 kit under PDK_ROOT. `make picture` also needs KLayout's Python module. signoff is a required tool: it judges the project, and only a run whose last line is SIGNOFF PASS is signed off. Open items stand in signoff/pending.

## Layout of the sources

| Folder | Contents |
|---|---|
| sch/ | xschem leaf schematics, each device's reason beside it; sda_feedback.sch and sda_trim_dac.sch are generated by the scripts beside them |
| spice/ | sda_core, the top level sokdiagamp and sda_logic |
| layout/ | the Magic script that draws sda_core, and the script that draws its picture, layout/sda_core.png |
| rtl/ | sda_cal and its co-simulation wrapper |
| model/ | the real-number model sda_amp_model and model/sweep.py, which runs `make sweep` |
| flow/ | the controller's flow script, its configuration, constraints and timing script |
| bench/ | ngspice benches, their fixtures, the commands of the comp, noise and model benches (with spice_run.py, which they share, and the comp bench's two decks), the model's calibration and spectrum tops, the controller's reset and self-checking benches, and held_code.inc with the script that generates it |
| meas/ | measurements that the benches' scripts run: THD, loop margins, settling, conversion gain, offset, span, comparator noise, whole-circuit function, and the coherent spectrum of the model sweep |
| tests/ | tests of the measurements, the controller's testbench, a co-simulation case and the planted faults |
| signoff/ | the configurations, the copy of the locked limits and the list of open items |
| doc/ | the datasheet, design review, design failures, the mismatch, sweep and solver records with their generators, the scripts that generate the README's tables of results, CPU minutes and planted faults, and the datasheet's curves in doc/curves/ with doc/curves.py, which draws them |
