Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the specification, the plan and the locked limits. A second review of the plan added cases 11 to 13. Each case below is covered by a bench or a run of this project, or is listed in signoff/pending until it is.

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
     - Split-tail nfet_01v8_lvt pairs with a 115 kOhm res_high_po between the sources, linear beyond +-0.35 V.
     - Row output_cm (8 samples at every corner). The cm bench prints detector_peak_ratio, the detector's gain at the tone peak over its gain at rest.
   * - 3. The StrongARM sees the whole amplifier bandwidth, so decision noise exceeds the trim step.
     - serious
     - sda_lowpass (about 223 kOhm and 2 pF of gate, 0.5 us) ahead of sda_swap, and 3 settling cycles a bit.
     - Row comparator_noise. The comp bench prints the total decision noise per step beside the comparator's own.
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
     - CMFB transconductance near 40 uS and matched nfet current sources at one length and density.
     - Row output_cm.
   * - 7. An en pulse shorter than a clock period cuts the bias while the synchroniser misses it.
     - serious
     - bias_en is the synchronised enable, en resets the controller asynchronously and is released through two flops.
     - The logic testbench tests/cal_tb.sv, with a 200 ns en pulse, and the tb case in which en falls during calibration and rises again. The reset test of the logic is not built yet.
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
     - The pole is set from the real gate area of the L = 3 sinks and kept above the CM unity-gain frequency.
     - Row cm_phase_margin.
   * - 11. A code found cold gives over 1 mV of offset once the chip is warm, because the DAC current is fixed while gm1 falls.
     - serious
     - The cal bench holds the calibrated code and finds operating points 5 K and 0.1 V away, within the specified ranges, at 0.4, 0.5 and 0.6 V. With 10 K the worst was 280 uV at ss_1v62_m40, so Operation tells the user to cycle en after 5 K or 0.1 V.
     - Row offset_held of the project's configuration, 6 samples at every corner, with the undrifted points checked against the calibration's own offsets. It is missed at 293 uV in ff_1v98_m40 sample 2, whose calibration leaves 233 uV, and stands in signoff/pending.
   * - 12. Offset is checked only at the 0.5 V calibration common mode, and can exceed 250 uV at 0.6 V through Rin and Rg mismatch.
     - serious
     - The cal bench holds the code found at 0.5 V and measures the offset at 0.4, 0.5 and 0.6 V; the row takes the largest. The shift comes from the side-to-side mismatch of the res_high_po strings, about 160 uV of spread per 0.1 V with single strings. Rin is now three parallel strings and Rg two, 9 and 4 times the area, which brings the spread to about 70 uV per 0.1 V; Rf keeps one string for the DM phase margin.
     - Row offset (cal bench, 6 samples at every corner).
   * - 13. Hot with low resistors the loop gain falls and the gain error exceeds 4%.
     - serious
     - Rf/Rin is drawn at 4.08, with Rin segments 2% short, which centres the always-negative error of a loop gain near 30.
     - Configuration signoff/crossings.toml holds the gain row at 95 C with low resistors.
