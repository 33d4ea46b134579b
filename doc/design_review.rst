Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the specification, the plan and the locked limits. A second review of the plan added cases 11 to 13. The first cut was then reviewed from its measured figures (cases 14 to 19), and the plan revised after it was reviewed once more (cases 20 to 25, the second review of the revised common-mode loop and trim reference). The landed design was reviewed from its measurements, documents and CI run (cases 26 to 32). The CI plan and the landed offset work were reviewed last (cases 35 to 40, the design review of the CI plan): its findings on a proposed trim search are merged in case 35, which shares one fix and one cover, and its two findings on the whole-circuit bench in case 39. Each case below is covered by a bench or a run of this project, or is listed in signoff/pending until it is.

.. list-table::
   :header-rows: 1
   :widths: 30 8 32 30

   * - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - 1. The pfet_01v8 pair has no tail headroom at ss_1v62_m40 with a 0.6 V input common mode.
     - serious
     - Level-shift resistors Rg (9 units, about 440 kOhm) from each OTA input to vss put the pair's gates at 0.35 to 0.47 V.
     - Rows gain, thd and dm_phase_margin at vicm 0.4 and 0.6 V at every corner. The gain bench prints the tail's source-drain voltage (tail_vsd).
   * - 2. The CMFB pairs saturate on the 1.0 Vpp tone, so tail mismatch moves the output common mode by tens of mV.
     - serious
     - Split-tail nfet_01v8_lvt pairs with 33 kOhm of res_high_po between the sources and 7 uA tails, linear to about +-0.3 V; W/L = 600 sense devices in weak inversion.
     - Row output_cm (8 samples at every corner). The cm bench prints the tone residue and the saturation margins of the sense devices, their tails and the summing mirror over the tone.
   * - 3. The StrongARM sees the whole amplifier bandwidth, so decision noise exceeds the trim step.
     - serious
     - sda_lowpass (about 405 kOhm in eight segments and 2 pF of gate, 0.8 us) ahead of sda_swap, and 3 settling cycles a bit. At 0.5 us the decision noise was 0.57 step at tt_1v80_27.
     - Row comparator_noise for the StrongARM alone, and the project's row decision_noise for the total of amplifier, lowpass and comparator (case 29). The model carries the amplifier's noise through the lowpass and the comparator's noise into each decision, and doc/sweep.rst records the offset spread after calibration with noise over the trim span at the four corners.
   * - 4. The trim span falls below 24 mV at the cold corners.
     - serious
     - DAC full scale of about 5.1 uA with the noise gain of 6.8 counted in the span, which leaves 26 mV at ss_1v62_m40 and keeps the step small.
     - Row trim_span at every corner. The trim bench prints the step (lsb_uv) beside the span.
   * - 5. The DM phase margin is short at the cold corners, where gm1 is highest.
     - serious
     - Feedback factor of 0.147 and a short-L pair, so the input-node pole stays well above the unity-gain frequency.
     - Row dm_phase_margin at every corner and both vicm ends.
   * - 6. Current imbalance between sources and sinks moves the output common mode by dI/G_cm.
     - serious
     - G_cm of about 130 uS, pfet sources at L = 8, nfet sources on vbn at L = 6, the cmctl diode and the vbp branch cascoded on vbnc, the trim DAC's net current into the folding nodes zero, and the fixed sinks sized for a centred nominal output common mode.
     - Row output_cm; the cm bench prints the static error with no tone.
   * - 7. An en pulse shorter than a clock period cuts the bias while the synchroniser misses it.
     - serious
     - bias_en is the synchronised enable, en resets the controller asynchronously and is released through two flops.
     - Row logic_bench: en pulses of 250 to 400 ns between clock edges and long ones, falling while waiting, in each search, in the final phase and after done, with bias_en checked against the synchronised enable and each restarted calibration checked in full. Row logic_reset (every output known from reset on). The logic testbench tests/cal_tb.sv with a 200 ns en pulse, and the tb case in which en falls during calibration and rises again.
   * - 8. A tone at the rising edge of en would be calibrated in.
     - serious
     - The multiplexer holds both inputs at 0.5 V from before en until done.
     - The tb bench counts a tone applied before done as a function error.
   * - 9. CI time of the calibration transients.
     - serious
     - 6 samples on the offset rows, which share one run a sample, and clk_cmp held low while waiting.
     - The README's table of CPU minutes for each bench at each corner, from one whole run.
   * - 10. The cmctl pole is gm/3Cgs or lower, since the diode drives every controlled sink.
     - minor
     - The cmctl diode carries 14 uA, two thirds of each controlled sink, and the diode and sinks are 1.5/6 fingers, whose gate area keeps the pole above the CM unity-gain frequency.
     - Row cm_phase_margin.
   * - 11. A code found cold gives over 1 mV of offset once the chip is warm, because the DAC current is fixed while gm1 falls.
     - serious
     - The cal bench holds the calibrated code and finds operating points 5 K and 0.1 V away, within the specified ranges, at 0.4, 0.5 and 0.6 V. With 10 K the worst was 280 uV at ss_1v62_m40, so Operation tells the user to cycle en after 5 K or 0.1 V.
     - Row offset_held of the project's configuration, 6 samples at every corner, with the undrifted point at the calibration's common mode checked against the calibration's own offset. Its figure and status are those of the README's table of results.
   * - 12. Offset is checked only at the 0.5 V calibration common mode, and can exceed 250 uV at 0.6 V through Rin and Rg mismatch.
     - serious
     - The cal bench holds the code found at 0.5 V and measures the offset at 0.4, 0.5 and 0.6 V; the row takes the largest. The shift comes from the side-to-side mismatch of the res_high_po strings, about 160 uV of spread per 0.1 V with single strings. Rin is now three parallel strings and Rg two, 9 and 4 times the area, which brings the spread to about 70 uV per 0.1 V; Rf keeps one string for the DM phase margin.
     - Row offset (cal bench, 6 samples at every corner).
   * - 13. Hot with low resistors the loop gain falls and the gain error exceeds 4%.
     - serious
     - Rf/Rin is drawn at 4.08, with Rin segments 2% short, which centres the always-negative error of a loop gain near 30.
     - Configuration signoff/crossings.toml holds the gain row at 95 C with low resistors.
   * - 14. At ss_1v62_m40 the summing diode holds the summing node at 0.35 V, so at the 1.05 V output peak the output-side lvt device has almost no drain-source voltage.
     - serious
     - A level-shifted summing diode: an nfet_01v8_lvt follower from the summing node drives the mirror gates, and the node sits at 0.83 V at ss_1v62_m40 with no tone.
     - The cm bench's sense and mirror margins (sense_margin_mv, mirror_margin_mv) and row output_cm at every corner.
   * - 15. The detector tails leave saturation at the 0.55 V trough.
     - serious
     - Sense devices at W/L = 600 in weak inversion, so their tails keep their saturation voltage over the tone.
     - The cm bench's tail margin (tail_margin_mv) at every corner.
   * - 16. A static common-mode error of up to 33 mV, from a loop gain of about 35 and an imbalance of the sinks against the pfet sources over PVT.
     - serious
     - As case 6, with the corner dependence taken out by the cascodes on vbnc.
     - The cm bench's static error (static_error_mv) at every corner and at the crossings.
   * - 17. Mismatch in the summed current, referred through the detector's linear range, gives 18 to 21 mV sigma.
     - serious
     - About four times the area on every device of the loop and of the pfet and vbp references, and a degenerated mirror. The terms and their transfers are listed in the README.
     - Row output_cm over 8 samples in CI, and the make mc records of 32 samples in doc/mismatch.rst (tt_1v80_27 and ss_1v62_m40 are recorded; ss_1v62_95 and ff_1v98_m40 are not, and stand in signoff/pending).
   * - 18. The cm bench's detector figure measured a slope at a forced peak and missed the triode failure of cases 14 and 15.
     - minor
     - The figure is replaced by the saturation margins of the detector's devices over the tone.
     - The cm bench's margins.
   * - 19. The OTA tail is 36 uA, not the specification's 20 uA.
     - minor
     - Kept for loop gain: with the 0.9 MOhm feedback load and the kit's gm/Id of about 17 /V, 20 uA leaves a loop gain near 24 and 4.1 % of gain error. The README's OTA description says so.
     - Row gain at every corner and both input common modes.
   * - 20. At ss_1v62_m40 the first cut's sense device leaves its weak-inversion tail near 0.04 V at the trough.
     - serious
     - As case 15.
     - As case 15, and row output_cm at the crossings.
   * - 21. The sense pairs, the detector tails and the OTA's tail and sources give 4.3 mV sigma together, and the first cut's 18.4 mV points at the vbn and vbp references.
     - serious
     - As case 17. The largest terms now are the cmctl diode (1.24 mV), the vbp diode (1.02 mV) and the vbp branch and the mirror devices (0.6 mV each) at ss_1v62_m40, 2.26 mV in all (make cm-terms).
     - As case 17.
   * - 22. A trim current proportional to absolute temperature moves the span the wrong way.
     - serious
     - The DAC reference is a replica pfet_01v8 pair at five times the input pair's current density, biased from vbp, with a fixed 66 mV across its gates (1 uA from vbn through 68 kOhm of res_high_po). The difference of its drain currents, gm times 66 mV, falls as 1/T like gm1 and feeds the DAC's diode of 118 units. The span is 28.2 to 33.7 mV at the four corners (schematic, 2026-12-25), where the first cut's fixed current gave 26.4 to about 48 mV. The voltage is a current through res_high_po, so the span is smallest with low resistors, 24.9 mV at ss_1v62_m40.
     - Rows trim_span and offset at every corner, and row trim_span_crossed of signoff/crossings.toml with low resistors at ss_1v62_95 and ss_1v62_m40.
   * - 23. A trim DAC current that tracks gm1 changes the current into the folding nodes by about 1.5 uA over temperature.
     - serious
     - nfet sinks in sda_trim_dac, mirrored from the DAC reference, take I_DAC/2 from each folding node.
     - The cm bench's static error at every corner.
   * - 24. A folded summing node would make the cmctl diode carry the difference of two currents, which turns the common-mode loop positive.
     - serious
     - Only the level-shifted summing diode is used.
     - Rows cm_phase_margin (which refuses positive feedback) and startup at every corner.
   * - 25. The model's calibrations bring CI to about 31 minutes before the layout and the flow.
     - minor
     - The calibration transients use KLU, about 28 % less CPU a run with the same codes. A coarser step did not help, since the clock edges set it. The CI run of 2026-12-25 still passed its 7200 s limit, so the cal and tb benches and the noise bench's calibration now build the core from its schematic leaves with the extraction's wire loads (about 4 CPU minutes a calibration instead of 15), and the DAC bench is one DC sweep. The clean-clone CI run of 2026-12-26 took 31 minutes on 8 cores before the model and the flow were built. With the model bench (one transistor calibration a corner), the controller's benches, its flow and the planted faults, the clean-clone CI run of 2026-12-26 at 06:48 UTC took 51 minutes on 8 cores: 274 CPU minutes of benches and 647 s of faults, most of them the model bench rerun at four corners for the DAC fault. The 30-minute aim is missed; the calibration transients of the cal, tb, noise and model benches are 200 of the 274 CPU minutes.
     - The README's table of CPU minutes for each bench at each corner.
   * - 26. Both searches keep the largest code below their crossing, so the whole-code average of the two leaves 0 to 1 step when the comparator offset is a whole number of codes (16 of 18 CI values on one side at three corners; the model sweep's mean +35 to +41 uV).
     - serious
     - The controller loads the centre of the two searches at half-step resolution: the sum a + b + 1, its least significant bit on a half-unit cell of the trim DAC.
     - The logic bench's checks of the centre and of a residual within half a step; make sweep's residual over the trim span with noise off and on (doc/sweep.rst); row offset at every corner.
   * - 27. The cal bench decided inside its solver's tolerance: at reltol 1e-4 a final code moved by 2 codes when only the saved vectors changed, and 5 of 6 samples of ss_1v62_m40 moved by one code at reltol 1e-5.
     - serious
     - The cal and tb benches and the model bench's transistor calibration run at reltol 1e-5 with trtol kept at 7 (xtrtol), at about the old CPU time. The noise bench finds its code by a binary search of held-code operating points, which makes no comparator decision.
     - The comparison of solver settings at ss_1v62_m40 sample 5 in doc/failures.rst (the comparison at every sample of two corners, doc/solver.py, is not recorded yet and stands in signoff/pending); the settings of the cal and tb benches and of the model bench's calibration.
   * - 28. The input common mode moves the offset through the side-to-side mismatch of Rin, Rg and Rf, by up to 109 uV per 0.1 V, and the tail is short of headroom at ss_1v62_m40 and 0.6 V.
     - serious
     - Wider res_high_po units with more area within the DM phase-margin budget, the two sides' strings interleaved in one common-centroid row, and a term for the offset's change with input common mode in the model.
     - Row offset at 0.4 and 0.6 V; make cm-term; the model's offset_cm_slope and make sweep's common-mode term; make mc at four corners.
   * - 29. Decision noise of amplifier, lowpass and comparator together is judged by no row.
     - serious
     - A project row on comp.decision_noise_per_step at every corner, at most 0.6 step, with the lowpass sized for it: 0.8 us, with 3 settling cycles kept.
     - Rows decision_noise and lowpass_settling (what a 128-code change leaves at the median comparison).
   * - 30. The startup measure settles each signal to its own last sample, so a bias that never starts reads as settled.
     - serious
     - The common mode settles to v(vref) and the difference to its expected value, and a record that stops short fails.
     - The planted fault bias_startup_open, caught by the startup row; tests of meas.settle.
   * - 31. THD and the flow's figures read a short or garbled report as a figure.
     - serious
     - meas.thd fails on a record shorter than the periods asked for; flow/figures.sh reads every line of the routing DRC report and checks its count against the route log's.
     - Tests of meas.thd and of flow/figures.sh with such reports.
   * - 32. .ci/run fails with the distribution's python3, which refuses pip.
     - serious
     - .ci/run and make test install the distribution's packages; where another python3 without them stands ahead on PATH, .ci/run puts the distribution's first.
     - .ci/run on a clean clone with an empty HOME and pyenv's python3 ahead on PATH.
   * - 33. At ss_1v62_m40 the bias's 2 uA start-up path takes 10 us to pull vbp down, and the trim DAC's current arrives 21 us after en.
     - serious
     - A 10 uA start-up sink.
     - Row startup at every corner.
   * - 34. A measure that stops with an error on a circuit that fails gives no value, which signoff does not count as a planted fault caught.
     - moderate
     - meas.settle gives a signal that has not settled the whole record after en as a lower bound, and every record covers at least 30 us after en.
     - The planted fault bias_startup_open; tests of meas.settle.
   * - 35. A trim search of held-code operating points, proposed in place of the 24 whole calibrations of the offset rows, cannot replace them. Checked against one whole calibration at the nominal sample it checks nothing, since both offsets there are near zero and both searches end near code 256, while the solver-sensitive case (ss_1v62_m40 sample 5) lies at a mismatch sample. One code of agreement allows 123 to 149 uV. A threshold taken in the comparator's frame and not in the amplifier's centres a sample with trips of +6.5 and -7.5 mV at -125 uV, where the circuit lands at 1.75 mV. A decision-path deck run with a sample's seed holds another draw, since ngspice draws mismatch in netlist order. The search's operating points and threshold transients cost about as much as the calibrations they replace (about 80 and 270 CPU minutes).
     - serious
     - Not adopted: every offset figure comes from a whole calibration. A threshold, where one is measured, is the amplifier's output difference at which the decision changes, and the model bench's figures that come from copies of a block say so. The comp bench's transient carries the decision path alone, in place of the extracted core.
     - Not adopted; the offset rows come from whole calibrations of each sample's own circuit; the solver record of every sample of tt_1v80_27 and ss_1v62_m40 with the bench's settings, tighter tolerances and half the maximum step (doc/solver.rst, made by doc/solver.py); 29's budget is the README's table of CPU minutes and the CI time of a clean clone; the comp bench's transient carries the decision path alone; the bench clock has a real edge, source impedance and the load of the routed controller's clock pin in place of a kit buffer that drives nothing.
   * - 36. No planted circuit fault moves a figure of the model: dac_unit_length fails trim_step on the trim bench, and the other circuit faults fail rows of the gain and startup benches, so a model that ignored its parameters would pass every fault.
     - serious
     - A project row on the model bench, judged at one corner so that a fault reruns one calibration, and a circuit fault that fails it.
     - The project row model_trim_step (model.lsb_uv at most 190 uV at tt_1v80_27, the model bench's trim step) and a second named fault entry with the dac_unit_length patch that fails it.
   * - 37. ngspice's fallback to a transient operating point was checked neither in the noise bench's .noise deck nor in the comp bench's operating points at codes 0 and 511, whose lsb_uv divides every per-step figure. Those points once converged only by gmin stepping and gave half the step (69.8 against 139.4 uV).
     - serious
     - Each operating point is marked in the log, and the run fails on the fallback, as in the cal and trim benches.
     - The comp and noise benches mark each operating point in their logs and fail on ngspice's transient fallback.
   * - 38. The README and the datasheet gave the core's area as 85281 um2 and a table of the core alone (212 devices, core_gain 3.9374) from a sign-off of 2026-12-25, before the feedback row was redrawn, while the CI run's table gave 247524.5 um2.
     - serious
     - The drawn core's figures in the README (Drawn core) and the datasheet (Statistics) regenerated from one run of the committed core, the table of wiring capacitance by ``make wire-caps`` of the same run.
     - The README's and the datasheet's core tables regenerated from one run of the committed core: ``signoff run signoff/sda_core.toml`` of 2026-12-27 from 05:40 to 05:44 UTC on commit 6f3be8b (extracted layout), which ended in SIGNOFF PASS: 247524.5 um2, 216 devices and 15 ports matched, core_gain 3.9171 to 3.9570.
   * - 39. The whole-circuit bench could not see a failed calibration: with the comparator stuck, the two searches end at opposite rails and the controller loads their centre, code 256, the clock still stops and the tone's gain is still 4, so the function rows read 0 errors. At the nominal sample, whose null lies near code 256, the output shows nothing either. Its calibration was also decided by its solver: at the default reltol the tb's full calibration left +1201 uV at ff_1v98_m40 and +238 uV at ss_1v62_m40 in the CI run of 2026-12-26 at 20:28 UTC, and -4339 uV at a crossing that no configuration runs (a run of the review), where the converged calibrations of the cal and model benches end at code 255.5 with about 30 uV and the same deck at reltol 1e-5 ends at -29 uV. make tb showed a calibration 9 codes off.
     - serious
     - The tb's calibrations run at the cal bench's converged settings. Its inputs are held 2 mV apart until the tone, standing in for an untrimmed offset, and the function check fails when the offset that the full calibration leaves is more than 450 uV, three of the largest trim step: a stuck comparator leaves the 2 mV, and an inverted one runs both searches to a rail.
     - tb.offset_uv, the input-referred offset that the tb's full calibration leaves, printed at every corner and bounded in the function check, with the tb's calibrations at the cal bench's converged settings; the planted fault comparator_stuck, caught by function_typical.
   * - 40. The comment on Rg in the feedback generator counted the old 50 kOhm units ("6 units rather than 9"), where Rg is 3 parallel strings of nine 98 kOhm units. Read in the file's own units, 6 units would make Rg 588 kOhm and take the tail's headroom at 0.6 V.
     - minor
     - The comment gives Rg in the file's own units: 3 parallel strings of 9 units, about 292 kOhm, rather than about 450 kOhm.
     - The comment rewritten; reading.
   * - 41. Whole-width schematics hid the drawn core's 18 mV common-mode error (ff_1v98_m40, 0.4 V).
     - serious
     - Transistors described as drawn; loop ratios counted in units; reference drains near the summing node.
     - Rows output_cm_input_range, output_cm_input_range_3sigma, output_cm_drawn, crossings.
   * - 42. Over 200 mismatch samples at ff_1v98_m40 and 0.4 V the output common mode reached 15.03 mV; the cmctl diode led.
     - serious
     - cmctl diode and controlled sinks of 1.5/6 fingers.
     - Rows output_cm_tail, output_cm_tail_3sigma; make cm-tail at ss_1v62_m40.
   * - 43. At ss_1v62_m40 and 0.4 V one of 200 samples reached 16.55 mV: the trim DAC's single-finger sink diode shifted both folding-node sinks alike.
     - serious
     - Sink diode 8 x 2/6 mirrored 1:1, so start-up holds; cm-terms counts DAC sinks, resistors and nfet_01v8's geometry factor.
     - make cm-tail (doc/cm_tail.rst); rows output_cm_tail, startup.
