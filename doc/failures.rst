Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the schematic at tt_1v80_27 unless a corner is named.

Gain short of 3.84 with a 30 uA tail
   The closed-loop gain was 3.833. The kit's pfet_01v8 reaches a gm/Id of only about 17 /V at 15 uA even at W/L = 400, so gm1 was 235 uS, and the short-L pair's output conductance of 8 uS loaded the folding nodes. The tail was raised to 36 uA, the nfet cascodes were lengthened to L = 1 and Rf/Rin was drawn at 4.08 to centre the always-negative error. The gain is now 3.93.

Output common mode 66 mV high at the first operating point
   The controlled and fixed sinks sat at 0.24 V while the diodes that set their currents sat at 0.66 V, so the mirror ratios were off by several percent, and the detector took the difference as a common-mode error. The folding nodes were raised to 0.30 V through the vbnc diode, and the fixed sinks were sized against the measured branch currents.

pfet cascode in triode
   The first vbpc diode (W/L = 0.5/3) put vbpc at 0.31 V, so the pfet cascodes ran with 1.14 V of gate drive and the top sources with 0.34 V. A second try (1/1) left the top sources with 0.10 V. The diode is now 0.6/2, which leaves the top sources 0.24 V.

Input-referred noise of 289 nV/rtHz
   The nfet_01v8 sinks at L = 1 dominated through their flicker noise at 10 kHz (0.53 uV a device at the output). Every nfet current source was moved to L = 3 with three times the width. That keeps each W/L, so the currents and gm are unchanged, and divides the flicker power by the ninefold gate area. The noise is now 152 nV/rtHz.

Controller outputs wrong in co-simulation
   With one 39-bit output vector, bias_en read 1.8 V while en was still low. ngspice's Verilator shim reads each output bit with a 32-bit shift, so bits above 31 alias. The wrapper now has two output ports, control[7:0] and therm[30:0], and the library rule checks the order in which Verilator declares them.

Comparator decisions flipped by the solver
   100 uV decisions came out wrong in 2 of 5 cases at the default tolerances, so the comp bench runs at reltol 1e-5. The calibration benches first kept the default reltol of 1e-3, on the estimate that a solver error of 100 uV at the comparator is a sixth of a trim step. In the whole circuit that estimate failed: in a traced sample the StrongARM tripped at +9 mV in the straight search and at -12 mV in the swapped one, and the calibration left 2.7 mV of input offset. At reltol 1e-4 the same sample trips at -1.1 and -1.4 mV and ends at 25 uV. The cal, tb and noise benches now run at reltol 1e-4.

Swap noise at ss_1v62_m40
   The nfet_01v8 transmission gates sat near threshold at 0.8 V and their thermal noise dominated the comparator estimate (419 uV at a 0.9 V common mode). The swap nfets are nfet_01v8_lvt, which gives 61 uV at 0.8 V.

SR latch flipped during reset at ff_1v62_95
   With a 1 um drain reset, the losing latch node turned on the winning side's latch nfet as it rose and pulled the winning node to 0.75 V, so dout inverted on every reset. The drain reset is now 4 um wide and the dip is 0.06 V.

Calibration that did not cancel the comparator offset
   Over mismatch samples the offset after calibration reached 2 mV, more than before trim. In a traced sample the comparator tripped at +6.5 mV in the straight search and at -7.5 mV in the swapped one, so its offset followed the amplifier side of the swap and the average kept it. The 24/1 input pair of the StrongARM kicked its gate charge back once a decision, and the mean of that charge flowed through the 223 kOhm lowpass resistors as a DC drop. The pair is now 4/0.5; in the same sample both searches trip at +8 mV on the comparator side, and the average lands within one code of the null. The traces behind this note ran at the default reltol, at which the decisions were wrong (see the note on the solver), so the kickback explanation is not confirmed; the 4/0.5 pair stays.

Offset outside 250 uV at 0.4 and 0.6 V input common mode
   With the decisions right, every tt sample ended within 175 uV at the 0.5 V calibration common mode, but two moved to 404 and 252 uV at 0.4 or 0.6 V. The OTA inputs follow the input common mode only in part, so the voltage across Rin and Rg changes, and the side-to-side mismatch of these res_high_po strings turns that change into offset. The kit gives a mismatch of 2.06 %/sqrt(W L) a unit, which with single strings of W = 0.35 units put about 160 uV of spread on each 0.1 V, mostly from Rin. Units of W = 0.69 throughout halved it, but the capacitance spread along Rf took the DM phase margin at ss_1v62_m40 from 64 to 49 degrees. Rin is now three parallel strings of 12 units and Rg two of 18, 9 and 4 times the area, while Rf keeps one string of 16; all use the same unit, so Rf/Rin tracks over process. The spread is about 70 uV per 0.1 V and the margin at ss_1v62_m40 is 62 degrees.

Offset of one trim step after calibration
   With the common-mode shift reduced, a tt sample still ended 200 uV off at 0.5 V. The step of the trim DAC was 173 uV input-referred at tt, since its span of 44 mV was far above the 24 mV that the specification needs, and a search that ends one step off leaves that much. The trim reference now feeds 100 copies of the unit instead of 73, so the span is 26.4 mV at ss_1v62_m40 and the step 126 uV at tt; the same sample ends at 71 uV.

Offset of a held code after a change of temperature
   The controller holds its code, and the trim DAC's current is fixed while gm1 of the weak-inversion pair falls as the die warms, so the same code corrects more when warm and less when cold. In a held-code run of the whole circuit at tt_1v80_27 on 2026-12-25 (schematic, 6 mismatch samples, transient held runs, not kept in the project), a sample with 4.7 mV of untrimmed offset moved from 63 uV to about 570 uV when warmed by 68 K and to about 680 uV when cooled by 67 K. With the code held 10 K and 0.1 V away, the cal bench found 280 uV at 0.4 V in ss_1v62_m40 sample 2, about 150 uV more than at the calibration's own temperature, or 3 % of that sample's untrimmed offset. The share of the offset that comes from the pair's threshold mismatch grows as 1/gm1; the share from current mismatch in the folding branches does not. Operation now tells the user to cycle en after 5 K or 0.1 V, and the row offset_held checks that window at every corner. In the whole run of 2026-12-25 at 15:28 UTC it is still missed: ff_1v98_m40 sample 2 reaches 293 uV at 0.4 V, since its calibration already leaves 233 uV there and its held code moves by about 12 uV/K. The calibration's own residual, up to a step of quantisation plus the common-mode shift, leaves no room for drift in the worst sample. The trim DAC's reference was then made to track gm1 (design review, case 22), which cut the drift of a held code to 1.5 to 8 uV/K, and the residual was centred by the half-step cell (below).

Held-code runs that had not settled
   The first held-code runs were short transients, since each analysis restarts the co-simulated controller and its 32-cycle wait ends at 34 us. At ss_1v62_m40 their undrifted offset differed from the calibration's by up to 21 uV, because the outputs had not settled to that precision by 22 us. The held runs are now operating points with en low and bias_en held high, and give back the calibration's offsets within 0.01 uV.

Output common mode 131 mV off Vref at ss_1v62_m40
   The first cut missed the output_cm row in 23 of 32 values. Runs of the first cut's schematic on 2026-12-25 (cm deck and an operating-point deck of the same fixture, nominal sample unless named, not kept in the project) gave the causes. The pfet_01v8 summing diode (W = 12, L = 2) held the summing node at 0.348 V at ss_1v62_m40, so at the 1.10 V output peak the output-side lvt device had almost no drain-source voltage, and the common mode rose by 50 mV at each peak and fell by 33 mV between. At the trough the same device's source fell to 0.080 V and its W = 9, L = 3 tail left saturation. With no tone the output common mode sat at 785.6 mV at tt_1v80_27, 776.9 at ss_1v62_95, 767.4 at ss_1v62_m40 and 795.9 at ff_1v98_m40, because the sinks did not balance the pfet sources over PVT and the loop's transconductance of about 84 uS turns every 0.1 uA of imbalance into more than 1 mV. Over 16 mismatch samples with no tone the spread was 18.4 mV sigma at tt_1v80_27 and 20.8 mV at ss_1v62_m40; the largest terms were the 10 um2 vbp diode and the small mirrors, whose current errors the detector's 0.46 V linear range turns into voltage. The current-injection figures of the analysis (0.2 uA into the folding nodes, 0.1 uA into the summing node) were not rerun. The cm bench's detector_peak_ratio read 0.89 to 0.95 throughout, because it measured the detector's slope at a forced peak and not the saturation of the devices over the tone.
   The loop was redesigned. The summing node is held by a level-shifted pfet diode (an nfet_01v8_lvt follower drives the mirror gates), at 0.83 V at ss_1v62_m40 with no tone. The sense devices are nfet_01v8_lvt at W/L = 600 in weak inversion, and their tails keep saturation at the trough. The mirror is degenerated by 0.1 V of res_high_po, the pfet sources are L = 8, the vbn family L = 6, and the cmctl diode and the vbp branch are cascoded on vbnc so that they see the folding-node voltage of the sinks they set. The trim DAC's net current into the folding nodes is zero. The cm bench now prints the static error with no tone, the tone residue and the saturation margins of the sense devices, their tails and the summing mirror, and the detector figure is gone.

Output common mode following the supply and the temperature
   After the first redesign the static error with no tone moved from -6.7 mV at ss_1v62_95 to +8.6 mV at ff_1v98_m40 at the nominal sample, too much for a budget of 3 mV. Operating points at tt_1v80_27 showed 6.7 mV over the supply range and 6.5 mV over temperature. The nfet that feeds the vbp diode has the diode's gate voltage on its drain, 0.34 V at ss_1v62_m40 and 0.72 V at ff_1v98_m40, so every pfet current followed the supply by 1.9 % over the range. The ratio of the cmctl diode, whose drain sits at its gate voltage, to the sinks on the 0.3 V folding nodes changed by 2.3 % from -40 to 95 C. Both devices now have an nfet cascode on vbnc at the density of the OTA's cascodes, so they see the folding-node voltage. The static error is within -1.0 to +1.4 mV at the four corners. A cascode of nfet_01v8_lvt on vbn was tried first and held the vbp branch at 0.1 V, in triode and with a 4 % spread over the corners.

Vbp branch that did not start
   The cascode on vbnc makes the vbp branch depend on vbnc, which is made from vbp. With vbp at the supply after enable, the first version relied on a 0.2 uA leak to pull vbp down, and against the 45 pF of gate on vbp the startup row rose to 20.3 us at ss_1v62_95. A 2 uA start-up path now pulls vbp down while a weak inverter on vbnc sees it low, and shuts once vbnc is up. The startup row is 10.8 us at its worst.

Mirrors of unequal length or finger width
   Two early sizings moved every current by 10 to 40 %. The split tails at L = 6, mirrored from an L = 3 diode at the same W/L, carried 40 % more than designed, and a 5 um finger mirrored from 3 um fingers carried 12 % more. Every nfet source on vbn now has the reference diode's L = 6 and fingers of about 3 um, every pfet source has the vbp diode's L = 8 and 4 um fingers, and the cmctl diode has the controlled sinks' L = 3.

N-well notches and small metal3 pieces in the first core layout
   The first drawing of sda_core had 8 N-well spacing errors (nwell.2a) and 5 to 15 metal3 area errors (m3.6), in Magic and in KLayout alike. Each pfet's own well from the kit's device procedure reaches 0.27 um past its guard ring, while the well drawn over a row of pfets on one body net stopped 0.2 um short of the guard rings, so the gaps between neighbouring wells were left as notches under 1.27 um. The metal3 errors were the trunks of ports that meet a single channel, which were only a 0.4 um square. The row's well now covers every device well of the run, and every trunk is at least 1.4 um long.

Cal bench CPU time that a coarser step did not reduce
   The cal bench took about 5 CPU minutes a run at tt_1v80_27. A larger maximum step was expected to shorten the wait and the time between comparisons, but a trace of the accepted time points showed that the clock edges set the step. Each edge is a breakpoint, after which the step restarts near 0.02 ns and at most doubles, so it reaches 100 ns for only three or four points a half period, and a maximum step of 1 us removed 2 % of the points. Most of the time went to device evaluation and the sparse solver. The calibration transients of the cal, tb and noise benches now use KLU and take about 28 % less CPU, with the same final codes and the same figures to five digits (schematic, tt_1v80_27, 2026-12-25). Device bypass saved a further 20 % but moved the held-code operating points by up to 75 uV input-referred, so it is not used.

THD of -67.6 dBc at ss_1v62_95
   After the pfet sources moved to L = 8, the THD row at ss_1v62_95 fell from -79.6 to -67.6 dBc (schematic, 2026-12-25). The pfet that feeds the vbnc diode was still L = 1 while the vbp diode had become L = 8, so it carried 3.1 uA instead of 2.5 uA, raised vbnc and put the folding nodes at 0.43 V instead of 0.37 V at ss_1v62_95. At the 0.55 V output trough the nfet cascodes were then near triode. The branch is now L = 8 like the vbp diode, the folding nodes sit at 0.30 V at tt_1v80_27 and 0.37 V at ss_1v62_95, and the THD there is -79.1 dBc.

Trim span under 24 mV with low resistors
   The trim reference's fixed voltage is 1 uA from vbn through 68 kOhm of res_high_po, so the span follows the resistor corner. With the reference moved onto the L = 6 vbn and L = 8 vbp families, the span at ff_1v98_m40, whose resistors are low, fell to 22.7 mV, and the crossing scan of 2026-12-25 (schematic) found 22.6 mV at ss_1v62_m40 and 23.6 mV at ss_1v62_95, both with low resistors. The DAC's reference diode now has 118 units instead of 146, which gives 24.9 mV at ss_1v62_m40 with low resistors and 28.2 to 33.7 mV at the four corners, at the cost of a step of up to 132 uV at ss_1v62_95. The crossing is kept as row trim_span_crossed of signoff/crossings.toml.

Common-mode bench that could not read the drawn core
   The cm bench reads the saturation margins of the detector's devices by their schematic names, and the flat netlist extracted from the drawn core has no such names, so every sample of a run on the drawn core stopped with a missing vector (tt_1v80_27, 2026-12-25). The specification judges the output common mode on the schematic, so the cm bench now builds the core from its schematic leaves with wire loads taken from the drawn core's extraction.

Summing diode's own loop with 46 degrees of margin
   The loops bench's new measurement of the level-shifted summing diode, broken between the follower and the mirror gates, gave 45.6 degrees at ff_1v98_m40 and 50.5 at tt_1v80_27 (schematic detector, 2026-12-25), because the follower drives about 0.5 pF of mirror gate while the summing node itself is light. A gate capacitor of about 0.35 pF on the summing node took the margin to 70 degrees but cost 7 degrees of the common-mode loop's margin, which fell to 50.2 at ff_1v98_m40. The capacitor is now about 0.17 pF, and the cmctl diode and the controlled sinks went back from L = 4 to L = 3, which raises the cmctl pole. The summing diode's margin is 62 to 67 degrees and the common-mode loop's 63 to 73 at the four corners on the schematic.

Offset of 252.6 uV at ss_1v62_m40 sample 3
   In the clean-clone CI run started on 2026-12-25 at 22:15 UTC (extracted core), sample 3 at ss_1v62_m40 ended one trim step (-123 uV) off at 0.5 V, and the Rin and Rg mismatch added about 130 uV at 0.6 V, so the offset row was missed by 2.6 uV. The step there had grown from about 105 to 124 uV when the trim reference's diode was cut from 146 to 118 units to keep the span above 24 mV with low resistors. A span reference that does not follow the resistor corner would let the step shrink again; it is not built, and the row stands in signoff/pending.


CI run over its time limit
   The CI run of 2026-12-25 was stopped at its limit of 7200 s. Its calibration runs took about 15 CPU minutes each on the extracted core, 359 CPU minutes for the 24 samples, and the dac bench took 14 to 138 CPU minutes a corner for its 8 samples, because each of its 512 operating points on the extracted core fell back to gmin stepping. From the same starting hints, Newton steps through the extracted core failed at nearly every code of a DC sweep (28242 iterations for 21 codes), while the core built from its schematic leaves converged at every code (735 iterations); the extracted netlist has three times as many device instances, one a finger, and its failure was not traced further. The specification judges the offset on schematic transistors, so the cal and tb benches and the noise bench's calibration now build the whole circuit with the core from its schematic leaves and the extraction's wire loads (bench/chip_schematic.inc), which takes about 4 CPU minutes a calibration. The dac bench is one DC sweep over the 512 codes on the same schematic core, 7 CPU seconds a sample. Device bypass halved the calibration's CPU time again but moved the untrimmed figure and one final code, and the held-code check then failed at every sample (27 uV between transient and operating point), so it is still not used.

Held-code operating point on the wrong solution
   With the core from its schematic leaves, the held-code operating point at 0.4 V of ss_1v62_m40 sample 5 failed gmin and source stepping, fell back to a transient operating point and gave an output 4.9 mV input-referred away from the transient's own figure at the same code, so the run gave no value (2026-12-26). The cal bench now gives nodesets for the bias nets and the folding nodes. The operating point then converges to the transient's figure within 1 uV, and the transient itself is unchanged to seven digits.

Offset of 297.85 uV at ss_1v62_m40 sample 5
   With the core from its schematic leaves, the whole run of 2026-12-26 missed the offset row at ss_1v62_m40 sample 5 (297.85 uV) and offset_held with it (296.78 uV). The search ended about 1.5 trim steps (-189 uV) off at 0.5 V, and the Rin and Rg mismatch added -109 uV at 0.6 V. A trace of the same deck, with more vectors saved, showed the comparator trip at +2.4 mV of amplifier output in the straight search and at -1.6 mV in the swapped one, and ended at code 233 with +40 uV, two codes above the bench run. Saving vectors changed no figure of the circuit, only the solver's path, so the last decisions of this sample sit within the solver's own noise, and a step of 123 uV leaves no room for them. The row stays in signoff/pending with its three records.

Slew violations of the controller's inputs at the slow corner
   The first constraints of the controller's flow gave its inputs 5 ns transitions, above the 1.5 ns limit of the slow Liberty, so timing counted 4 slew violations. The inputs come from kit cell buffers, so they now have 1 ns transitions.

Sequencer clock gate missing its hold margin at the fast corner
   The sequencer gate's hold check failed by 0.237 ns at the fast corner of the routed controller. OpenSTA's write_sdc drops every set_clock_gating_check, so the flow's later stages repaired without the 0.5 ns gating margin, and clock tree synthesis had delayed the stop latch's clock to balance it against the gated tree. flow/gating.tcl sets the gating check again before clock tree synthesis, global routing and the final report, and the check now has 0.47 ns of slack.

Comparator clock gate lost by the constraints
   Once the flow put a hold buffer between the compare_gate latch and the clk_cmp gate, the constraints' net lookup found no gate pin. The constraints now walk from the latch through single-input cells to the first two-input cell.

Comparator clock gate left untimed
   OpenSTA infers no gating check where the enable enters the inverted input of the nor2b gate, and a setup data check through the borrowing latch was paired with the wrong edge (-505 ns). Setup is now covered by a 400 ns borrow limit and hold by a data check moved to the same edge, with 0.53 ns of slack at the fast corner.

One-sided residual of the calibration
   Both searches keep the largest code below their crossing, so with a comparator offset of c codes they end at floor(n + c) and floor(n - c), and the whole-code average (a + b + 1) >> 1 left n - R between -0.5 and +1.0 step, one-sided when c is near a whole number. In the CI run of 2026-12-26 at 06:48 UTC, 16 of the 18 values at 0.5 V of tt_1v80_27, ss_1v62_95 and ff_1v98_m40 lay on one side, and the model sweep's mean after calibration was +35 to +41 uV. No rounding of a whole code can centre it. The controller now loads the sum a + b + 1 at half-step resolution, its least significant bit on a half-unit cell of the trim DAC (two unit sources in series), so the residual lies within half a step either way. The logic bench checks the centre and the residual, and make sweep records it over the trim span with noise off.

Calibration decided inside the solver's tolerance
   At reltol 1e-4 with the default abstol and chgtol, the cal bench's final code moved by up to 2 codes when only the saved vectors changed, and 5 of the 6 samples of ss_1v62_m40 ended one code away from a run at reltol 1e-5 (runs of 2026-12-26 on the whole-code controller). ngspice also lowers trtol from 7 to 1 for the whole circuit once a co-simulated device is present, which makes the step small without making the Newton solution any tighter. The cal and tb benches and the model bench's transistor calibration now run at reltol 1e-5 with xtrtol=7, at about the CPU time of the old setting. On ss_1v62_m40 sample 5 of the half-step controller (calibration to done, schematic core, 2026-12-26), reltol 1e-4 at trtol 1 gave code 228.5 in about 14 CPU minutes, reltol 1e-4 at trtol 7 gave 227.5 in 7.0, reltol 1e-5 at trtol 7 gave 228.5 in 13.5 and reltol 1e-5 at trtol 1 gave 228.5 in 19.4. The comparison at every sample of two corners (doc/solver.py) is not recorded yet.

.ci/run refused by the distribution's python3
   With the distribution's python3 first on PATH and an empty HOME, .ci/run stopped at its third command, because pip may not install into an externally managed python (PEP 668), and the Makefile's pip fallbacks failed the same way. .ci/run and make test now install python3-pytest, python3-numpy, python3-matplotlib, python3-pil and patch from the distribution.

Start-up measure settled to its own last sample
   meas.settle took each signal's last sample as its target. With the bias's start-up switch gated from the wrong net, the outputs rested at 0.348 V and the row read 17.9 us, a pass. The common mode now settles to v(vref) and the difference to the expected value from the deck, and a record that stops before its stop time fails. The planted fault bias_startup_open keeps the case.

THD of a short record
   meas.thd gave a figure for a record that covered 2 of the 4 periods asked for. The window must now cover every period.

Routing DRC count of a garbled report
   flow/figures.sh counted 'violation type' lines with grep -c and || true, so a garbled or foreign report read 0. Every line of the report is now read, and the count must equal the route log's own count.

sda_core defined twice in the command benches
   The noise and model benches pasted spice/sda_core.spice after signoff's netlist, so ngspice kept signoff's extracted core and warned of the redefinition. The project's copies of listed cells are now left out, as signoff does for plain decks, and a redefinition fails the run.

Mismatch terms at a tight reltol
   The first deck of the common-mode mismatch terms ran its operating points at reltol 1e-7. At ss_1v62_m40 they fell back to a transient operating point and gave wrong transfers (both sense devices at about +4.2 mV/mV); the deck refused the run. It now uses the default tolerances, which agree with reltol 1e-7 to four digits at tt_1v80_27.

CI near its time limit on a slower machine
   The clean-clone CI run of 2026-12-26 from 17:18 UTC ran on a machine whose calibrations took 23 CPU minutes a run at tt_1v80_27 and about 15 at the other corners, against about 5.5 on the machine of the morning's run. Its sign-off of signoff/sokdiagamp.toml was on course for about two hours, past the 120-minute limit of CI, and the tb runs at tt_1v80_27 and ff_1v98_m40 passed signoff's default limit of 30 minutes a run; the tb, cal and model benches now have limits of their own. The cal bench's transient now ends at 233 us with its window from 224 to 232 us (done rises at 222.5 us), and the noise bench finds its code by a binary search of held-code operating points (9 points) in place of a 15-minute calibration transient. A comp bench on the core from its schematic leaves took a third of the time, but at ss_1v62_m40 its operating points at codes 0 and 511 needed gmin stepping and gave half the trim step (69.8 against 139.4 uV on the extracted core), so comp stays on the extracted core.

Slow bias start at the slow corners
   After the start-up measure was tied to v(vref), startup read 22.02 us at ss_1v62_m40 and 20.47 us at ss_1v62_95 (clean-clone CI run of 2026-12-26 from 17:18 UTC). Nodes of the bias saved in a startup run at ss_1v62_m40 showed the cause: the start-up path's 2 uA took 10 us to pull vbp, with its 160/8 diode and the OTA's pfet gates, down to where vbnc and the replica branch start. vbdac then began its fall only at 12.5 us, and the trim DAC's current arrived at 21 us and pushed the common mode 10 mV off, past the 15 mV tolerance on top of its 13.3 mV static error. The start-up sink is now 10 uA (MSTART 60/6 in 20 fingers). startup then reads 5.87, 15.13, 15.05 and 6.20 us at tt_1v80_27, ss_1v62_95, ss_1v62_m40 and ff_1v98_m40 (startup bench runs of 2026-12-26 from 19:47 UTC, extracted core with the schematic bias).

Decision noise of the 0.5 us lowpass
   The comp bench with the four-finger StrongARM gave 0.568 step of amplifier and comparator noise in one decision at tt_1v80_27 behind the 0.5 us lowpass (comparator alone 0.140), against the project's limit of 0.6 step; the amplifier's noise through the lowpass's band was most of it. A first cut at 1.4 to 1.9 us gave 0.36 to 0.42 step but left 1.8 to 4.5 steps of a 128-code change at the median comparison after the 3 settling cycles. The lowpass is now eight 50 um segments of res_high_po, about 405 kOhm, with the same 2 pF of gate: tau 0.87 us at tt_1v80_27 and 0.76 to 0.99 us over the corners (model bench, CI run of 2026-12-26 from 20:28 UTC). The comp bench gives 0.475, 0.488, 0.421 and 0.477 step at tt_1v80_27, ss_1v62_95, ss_1v62_m40 and ff_1v98_m40, and leaves 0.11, 0.25, 0.18 and 0.04 step of a 128-code change at the median comparison (comp bench runs of 2026-12-26 from 19:49 and 20:08 UTC, extracted core). Rows decision_noise and lowpass_settling hold both.

Planted start-up fault read as no value
   In the clean-clone CI run of 2026-12-26 from 20:28 UTC the planted fault bias_startup_open was not caught: with the patch every startup run's measure exited with an error (the outputs ended at 0.302 V, outside vref +- 15 mV), and signoff counts a run with no value as not measured, not as a row that went from pass to fail. A signal that is still outside its tolerance at the end of its record now takes the whole record after the enable as its settling time, a lower bound, with a line that says it has not settled; every record must cover at least 30 us after the enable (--shortest), beyond the row's 20 us.

Whole-circuit calibration decided by its solver
   The tb ran at the default reltol, on the reasoning that its function checks rest on no single decision, and it printed no offset. Its full calibration left -33, -34, +238 and +1201 uV at tt_1v80_27, ss_1v62_95, ss_1v62_m40 and ff_1v98_m40 (tb runs of the clean-clone CI run of 6f3be8b), about 9 codes off at ff_1v98_m40, where the converged calibrations of the cal and model benches end at code 255.5 with about 30 uV. The StrongARM's decisions lie inside the solver's tolerance at reltol 1e-3, as in the cal bench before. The tb now runs at the cal bench's settings (reltol 1e-5, trtol 7) and prints tb.offset_uv, the output difference in the quiet window after done divided by 4: -44.7 uV at tt_1v80_27 and -16.9 uV at ff_1v98_m40 (tb runs of 2026-12-27 from 05:45 and 06:00 UTC, schematic core).

Stuck comparator unseen by the whole-circuit bench
   With the comparator stuck, every decision of both searches is the same, so the straight search ends at one rail, the swapped search at the other, and the controller loads their centre, code 256. At the nominal sample the null lies at code 255.5, so the output after done showed nothing, and a bound on the offset alone would not have caught it. The tb now holds its inputs 2 mV apart until the tone, standing in for an untrimmed offset, and meas.function counts an offset of more than 450 uV after the full calibration as a function error. With the planted fault comparator_stuck (the StrongARM's clock pin on vss) the tb reads -1927.7 uV and one function error (tb run of 2026-12-27 from 05:45 UTC on a patched copy, schematic core).

Calibration time spent where no decision is made
   In the clean-clone CI run of 771c0ac the benches took 655 CPU minutes, 106 minutes on 8 cores. Two causes lay outside the decisions. The comp bench's 20 us transient carried the extracted core, which only its noise and trim-step parts use: the bench took 906 s of CPU at tt_1v80_27, and 68 s with the transient on the decision path alone and the amplifier's figures from a deck of its own (comp bench runs of 2026-12-27 from 05:40 UTC, extracted core), with every figure the same to its printed digits. The bench clock came from a kit buf_2 whose only load was the co-simulation's input bridge, so its unloaded edges set the step after every clock edge. The clock and enable now come from 100 ohm with 1 ns transitions into the routed controller's pin capacitance. A calibration of the nominal sample at tt_1v80_27 then takes 42654 accepted and 13024 rejected time points, of which 39773 and 12547 lie in the searches, 218 accepted points a clock cycle while the StrongARM is clocked and 72 a microsecond while it is not (transient alone, runs of 2026-12-27 from 05:54 UTC, schematic core). The pin capacitance costs 5000 of the points, because the RC of the source and the pin is a state that the truncation-error control follows through every ramp corner: without it the same run takes 37366 accepted points, and with a 19.2 kOhm source that makes the edge, or a clock of smooth tanh edges with no breakpoints, 47348 and 51930. Raising the transient iteration limit itl4 from 10 to 40 or 100 changes no count, so no rejected point comes from a Newton iteration that ran out: they are rejections of the truncation-error control, mostly at the StrongARM's clock edges and regeneration, where the decisions are made, and no tolerance is loosened there.

Final code half a step off at ss_1v62_m40 sample 5
   The solver record (doc/solver.rst, runs of 2026-12-27 from 06:39 UTC, schematic core) calibrated every sample of tt_1v80_27 and ss_1v62_m40 at the bench's settings, with tighter tolerances and with half the maximum step. Eleven samples kept their codes under every change. ss_1v62_m40 sample 5, the sample that decided inside the solver's tolerance before, ends at 227 at reltol 1e-6 and again at reltol 1e-5 with abstol 1e-14, vntol 1e-9 and chgtol 1e-17, against 227.5 at the bench's reltol 1e-5, so one decision of that sample still lies within the bench's tolerance. Both figures meet the offset row (54.5 and 93.1 uV). reltol 1e-6 is no setting for the bench: its operating points fell back to transient ones, and at tt_1v80_27 sample 2 the transient stopped at 7.5 us with a time step too small. The charge tolerances at reltol 1e-5 took 16.4 elapsed minutes at tt_1v80_27 sample 2 against 12.5 at the bench's settings, two runs made beside different numbers of other runs, so the cost of those tolerances in the 24 calibrations of CI is only estimated, at about a third more, and was not measured. Not mended yet; the item stays in signoff/pending.

Output common mode of the circuit as drawn
   The output_cm row met 15 mV at 0.5 V over 8 samples, but at ff_1v98_m40 and 0.4 V the cm bench read 15.76 mV at sample 40 of 60, and the schematic with every multi-finger transistor of the core written as single fingers read 18.1 mV at the nominal sample, as the extracted core did. The schematics gave each such transistor one instance of the whole width with nf fingers, and the kit scales a corner's threshold shift with the instance's width (pfet_01v8 by 0.028*7/w + 0.972, nfet_01v8 by 0.035*7/w + 0.965), so a 288 um instance and 72 fingers of 4 um shift differently. The bias references (MREF 30/6 in 10 fingers, MPDIODE 160/8 in 40) and the trim DAC's sinks (8/3 in 4 fingers against a 2/3 diode) were written the same way, and the fixed sinks' 2.65 um fingers, a width of their own against the 3 um fingers of the vbn diode, had been tuned to centre the whole-width view. Written finger by finger in every block, the nominal static error of the schematic agreed with the extracted core within 0.35 mV, and fs and sf corners fell inside the spread of ss and ff, but it still ran from -2.8 mV at ff_1v98_m40 to +6.7 mV at ss_1v62_95 (operating points of the cm fixture of 2026-12-27 from 16:40 UTC, schematic, nominal sample, not kept in the project). With ideal tails, sinks and pfet sources the spread stayed 6.4 mV and followed the supply by -8.6 mV/V: the reference devices of the detector pairs had their drains on vdd and the sense devices theirs on the summing node, about 0.7 V lower, so DIBL offset each pair by about 9 mV and by an amount that followed the supply. Over the tone the detector added -4.5 mV at ff_1v98_m40, where the pairs are near full steering and their even-order response grows with any offset, and +3.1 mV at ss_1v62_m40, where the sense-side tail left saturation at the 0.55 V trough. Mismatch added 3.2 to 3.6 mV sigma, most of it from the cmctl diode, the summing mirror and the vbp reference (make cm-terms).
   Every transistor of every block is now one finger's width with mult and m set to its count, and every ratio of the loop is a count of one unit: the vbn family is 3/12 fingers of 0.25 uA, so the fixed sinks' 37 fingers centre the output common mode to about 4 mV a finger, and the detector tails, the follower's sink and the bias's nfet sources are counts of it. An 80 um res_high_po load on each reference device's drain puts it 0.12 to 0.30 V above the summing node at the four corners, against 0.77 to 0.89 V on vdd (operating points of the cm fixture of 2026-12-27 at 20:26 UTC, nominal sample). The sense devices are W/L = 1000, which lowers their Vgs at the trough so the tails stay saturated, and the summing mirror has 0.15 to 0.22 V of degeneration and 8 fingers. At the nominal sample the static error then lies within -2.4 to +4.5 mV at 0.4 and 0.6 V over the four corners, the fs and sf corners at both ends of supply and temperature and four more crossings, and the detector's share of the tone within -3.5 to +2.6 mV (the same fixture, 2026-12-27 from 17:55 and 18:41 UTC, not kept in the project). Tried and not kept: the cmctl diode and the controlled sinks at L = 6, which cut the diode's mismatch term from 1.7 to 1.0 mV but took the common-mode loop's margin at ff_1v98_m40 from 61 to 44 degrees on the schematic core; a cascode on the vbn diode, which brought every nfet ratio to within 0.02 % but left the static spread as it was, since the pfet branch and the sinks share the error; and a cascode on the vbp diode, which widened the spread to 8 mV. In the clean-clone CI run of 2026-12-27 from 19:27 UTC the output common mode stays within 10.7 mV of vref over the tone at 0.5 V and within 10.6 mV at 0.4 and 0.6 V over 20 samples a corner (mean plus three sigma at most 13.1 mV, schematic), and within 5.7 mV on the extracted core's nominal sample.

Output common mode over 200 mismatch samples at the cold corners
   Over 200 fixed-seed samples at ff_1v98_m40 and 0.4 V the cm bench read 15.03 mV at sample 156 and a mean plus three sigma of 15.43 mV, where the rows of 20 samples a corner met 15 mV (signoff sim of 2026-12-27 from 23:54 UTC, schematic, the circuit of 9ceb76a). The static error had a sigma of 2.94 mV, and make cm-terms gave the cmctl diode 1.77 of a 2.57 mV root sum at that corner: its threshold error reaches both controlled sinks, and its 3/3 fingers ran in moderate inversion at a gm/Id near 15 /V. The tone added about 4 mV in the same direction, more for samples further below vref, because the detector pairs are near full steering at the tone's peaks with res_low and lose gain there. The cmctl diode and the controlled sinks are now 1.5/6 fingers, the gate area of a 3/3 finger nearer strong inversion: the diode's term at ss_1v62_m40 fell from 2.14 to 1.24 mV and the root sum at ff_1v98_m40 from 2.57 to 1.98 mV (make cm-terms of 2026-12-28 from 00:52 UTC), and over the same 200 samples the static error's sigma fell to 2.44 mV, the worst sample to 13.82 mV and the mean plus three sigma to 13.94 mV (signoff sim of 2026-12-28 from 00:51 UTC). The CM loop's margin at ff_1v98_m40 fell from 71.8 to 63.7 degrees on the extracted core.
   Tried and not kept, on copies of the cm and loops decks of signoff sim runs with the core from its schematic leaves and the extraction's wire loads (2026-12-28 from 00:00 UTC, not kept in the project): 1/6 fingers, with the same spread over 60 samples and 1.4 degrees more margin, but drawn with the generator's drain and source straps a quarter finger from the centre their via pads came 0.13 um apart (met2 spacing in Magic and KLayout); 1/7 and 1.2/7 fingers, whose 2 % less spread over 60 samples cost the CM margin at ff_1v98_m40 down to 60.1 and 60.6 degrees, and 1/8, 0.75/8 and 1/10 fingers, down to 56.9, 57.4 and 49.7 degrees (their spread not run); the summing mirror at L = 4, which took the summing loop's margin to 51.9 degrees; RDEGP and RDEGN at 40 um, which took the tone's share at ff_1v98_m40 from 3.7 to 2.2 mV at the nominal sample but at ss_1v62_m40 from 2.1 to 4.5 mV, the sense tails' margin at the trough from 25 to 21 mV; and the sense and reference devices at 80 fingers, which took the tone's share at ss_1v62_m40 to 0.2 mV (margin 40 mV) but at ff_1v98_m40 to 4.0 mV, and the mean plus three sigma over 60 samples there from 12.50 to 13.33 mV. Four times the area for RSUM and RMIRROR moved the static sigma at ss_1v62_m40 from 2.47 to 2.44 mV over 60 samples.
   Not mended: at ss_1v62_m40 and 0.4 V the same 200 samples give a mean plus three sigma of 14.27 mV, but sample 80 reads 16.55 mV, its static error +13.37 mV, 3.5 sigma above the mean of +2.98 mV (signoff sim of 2026-12-28 from 01:11 UTC, schematic). A copy of that run's deck with the earlier 3/3 fingers and wire loads read 17.67 mV at sample 80 and a mean plus three sigma of 15.24 mV (2026-12-28 from 01:34 UTC), so the tail there was longer before. The static sigma at ss_1v62_m40, 2.96 mV, exceeds the 2.26 mV root sum of make cm-terms, which leaves out the resistors and the trim DAC; the rest is not traced. The sense-device size that would shorten the tail there lengthens it at ff_1v98_m40, so the miss stands in signoff/pending (output_cm_tail_slow_cold). It is not a row of CI: its 200 samples would add about 60 CPU minutes to a run that the 200 samples at ff_1v98_m40 already lengthen.

DC sweeps of the trim DAC that need gmin stepping
   With the reference devices' drains on loads of their own, the dac bench's DC sweep over the 512 codes converges only by gmin stepping at every code in some mismatch samples: with one load shared by both pairs, 10 of its 32 samples (about 128 CPU minutes in all, against 11 before), and with a load a pair, 4 of them at ss_1v62_95 and tt_1v80_27 (about 65 CPU minutes; signoff sim runs of 2026-12-27 from 18:45 and 19:06 UTC, schematic core). Newton steps from the last code converge at every code when the reference drains sit on vdd or on a fixed source, and with gmin raised from 1e-12 to 2e-12, at any reltol from 1e-6 to 1e-5. A larger gmin loads every junction and moved the bench's figures (the differential current by 0.04 step at 1e-11), so it is not used, and the bench keeps its cost.

Output common mode past 15 mV at ss_1v62_m40 from the trim DAC's sinks
   What failed: over 200 mismatch samples at ss_1v62_m40 and 0.4 V, sample 80 read 16.55 mV against 15 mV (doc/cm_tail.rst, record of fc271e3). About 1.9 mV sigma of the static error was not in the mismatch terms.
   Cause: the trim DAC's folding-node sinks were mirrored from one 2/3 nfet_01v8 finger. Its threshold mismatch, 1.5 mV sigma with the kit's geometry factor for nfet_01v8, moves both sinks alike, which is a common-mode current into the folding nodes; the loop's low DC gain lets about 1 mV reach the output per mV. Removing each device group's mismatch in turn from sample 80 (operating points, 24 samples run alike) gave the sink diode +4.0 mV of the sample's +10.6 mV. make cm-terms counted neither the DAC, the resistors nor the kit's geometry factor for nfet_01v8, which adds 14 % to the 1.5/6 fingers.
   Fix: the sink diode is 4 fingers of 2/12 and each sink 16, the same 1:4 ratio; the diode's term at ss_1v62_m40 falls to 0.37 mV. make cm-terms now steps the DAC's sinks by threshold and the six resistors of the detector and mirror by 1 %, and applies the kit's geometry factor: root sum 2.62 mV at ss_1v62_m40, against a measured static sigma of 2.51 mV over the 200 samples. The worst sample reads 11.97 mV and the mean plus three sigma 11.78 mV (make cm-tail, 14:43 UTC). At ff_1v98_m40 the 200 samples read 13.61 mV worst and 14.34 mV mean plus three sigma, against 13.82 and 13.94 mV before (14:53 UTC). RSUM and RMIRROR remain at 0.7 mV each. These long sinks slowed the start-up past its limit (the next note), and the sinks are now mirrored 1:1 with the same diode area.

Start-up past 20 us from the trim DAC's long sinks
   What failed: the landing's CI run of 7679d79 read startup 23.65 us at ff_1v98_m40 against 20 us, and a signoff sim at ss_1v62_m40 read 22.52 us (2026-12-28, 16:07 UTC); the clean-clone CI run of cf6acab had read at most 10.7 us.
   Cause: the sinks of the previous note, 4 fingers of 2/12 for the diode and 16 for each sink, put 864 um2 of gate on the sink gate, fed by 64 DAC units, about 0.6 uA. vbdac comes up slowly, from about 10 to 24 us after en at ff_1v98_m40, and the DAC's sources turned on while the sink gate still lagged, so the sources' excess reached the folding nodes as common-mode current and the output common mode rose about 20 mV at 19 to 23 us, after it had settled at 10 us (operating points and transients of copies of the startup deck of the signoff sim runs, not kept in the project).
   Fix: the sinks are mirrored 1:1 from 256 DAC units, and the diode and each sink are 8 fingers of 2/6, so the diode keeps its 96 um2 and its mismatch term (0.38 mV at ss_1v62_m40), the sinks stay near the inversion level of before and saturated at the folding nodes, and the sink gate carries 288 um2 for four times the current. The hump above the settled level falls to 5.6 mV at ff_1v98_m40 and 8.7 mV at ss_1v62_m40, about what the earlier single-finger diode gave (9.1 mV at ss_1v62_m40), and startup reads 10.04 us at ff_1v98_m40 (signoff sim from 16:21 UTC). The reference adds 192 units, 1.7 uA, to the supply and 27 % to vbdac's gate load; at 33 us vbdac is within 0.3 mV of its final value at both cold corners, and the calibration's first comparison is at the middle code, where the DAC's scale does not count. Tried and not kept: a 1:1 mirror of 2 fingers of 2/12 a device, whose sinks at eight times the current density moved the static common mode at ss_1v62_m40 by 0.37 mV; a 1:2 mirror from 128 units with a 2-finger diode, whose hump of 12.4 mV at ss_1v62_m40 came within 0.3 mV of the 15 mV tolerance; and a 1:4 mirror with a 1-finger diode of 2/12, whose hump at ff_1v98_m40 was 11.9 mV. Over 200 samples at ss_1v62_m40 and 0.4 V the worst sample reads 12.29 mV and the mean plus three sigma 12.08 mV (make cm-tail, 16:28 UTC), and at ff_1v98_m40 13.13 and 14.08 mV (signoff sim of the cm bench from 16:22 UTC).
