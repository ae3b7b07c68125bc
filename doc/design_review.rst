Design review
=============

The architecture was reviewed before design work began. Each finding below is restated in the project's terms with the case that breaks it, how serious it is, what was done, and the run or test that covers it. Figures quoted here are from tt, on the extracted core unless the schematic is named. Findings R16 to R25 come from the review of the first circuit, by operating-point and two-tone runs of its own decks and by mutations of its measurement code. Findings R26 to R34 come from the review of the drawn core, and R35 to R39 from the review of the plan's revision that adds the held sweet spot, the gain step and the loop-through. Findings R40 to R52 come from the review of the held sweet spot and of its revision.

.. list-table::
   :header-rows: 1
   :widths: 5 20 20 7 24 24

   * - Id
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A short-channel M4 needs a gate voltage above what the OTA, or vdd, can give.
     - ss_cold, 1.08 V: V_CM + V_GS4 is about 1.10 V, so the OTA rails and the outputs fall until M3 leaves saturation.
     - Serious
     - M4 is a long-channel device (172/1 um) and V_CM is 0.35 vdd. The OTA's first stage is long (36/3 um pair, 16/8 um mirror), so the loop regulates to within about 40 mV of vdd at ss_hot, which leaves the OTA at least 50 mV past what vbn4 needs at every corner (finding R25).
     - The loop bench prints vbn4_headroom_v, cm_error_v, ota_reach_v and ota_margin_v; ota_margin, function and loop_stability rows at every corner.
   * - R2
     - Coupling capacitors sized against Cgs alone leave part of the matching stage's noise and IM3 uncancelled.
     - The Miller term of M3 and M5 (Cgd times the X-to-O gain) shrinks their share of v_X, so the effective ratio falls from 7 to about 5.
     - Serious
     - Every coupling capacitor is at least 3 times its gate's capacitance with the Miller term (C4 is about 9 times the M4 gate, C3 and C5 more than 10 times).
     - The null bench injects the matching stage's drain current at Y and prints the depth of the null at O (doc/notes, R2 run).
   * - R3
     - The rhigh resistors behind the coupling capacitors add noise that nothing cancels.
     - A 5 MHz corner adds about 0.45 to F at 100 MHz, and about 1.7 times that at 125 C.
     - Serious
     - Every corner of a coupling capacitor with its rhigh is at or below 1 MHz at tt.
     - The noise bench prints the largest contributors and share_bias_resistors (0.8% of the output noise at 100 MHz); noise row at every corner.
   * - R4
     - A cubic fitted from single-tone compression cannot predict two-tone IIP3 within 2 dB at a cancellation sweet spot.
     - The fifth order enters compression and IM3 with different weights, so a compression fit puts IIP3 7 to 10 dB off.
     - Serious
     - The model bench fits a3 from its own settled two-tone run at 97/103 MHz and -31 dBm, and fails unless the product rises 3 dB per dB (within 0.5) to -25 dBm (2.91 at tt). Compression gives no model figure.
     - model row at every corner (model IIP3 against the transistors at 95/105 MHz, 0.11 dB at tt); tests/test_model.py (a3 and its sign recovered from exact cubics, a fifth order that breaks the slope fails the fit).
   * - R5
     - The first start-up figure passed a dead reference.
     - A reference stuck at zero settles at once to its own final value and reads 0 us.
     - Serious
     - Per event, the time after which the current stays within 10% of its settled value, and the run's length when it never does or settles outside 0.5 to 2 times its design value.
     - tests/test_noise_startup_null.py (dead, ringing and runaway references); startup row at every corner; the planted fault that removes the injector MS3 fails the startup row at ss_cold (doc/notes, start-up without the injector).
   * - R6
     - A strong-inversion constant-gm reference moves M3 and M5 off the IIP3 sweet spot at the hot corners.
     - Bias current 1.65 to 2.2 times typical at ss_hot and ff_hot takes V_GS - V_T of M3 from 110 mV to about 240 mV.
     - Serious
     - The beta multiplier's core runs in weak inversion, where its current goes as T/R.
     - The iip3 bench prints V_GS of M3 and V_SG of M5 from node voltages, which the extracted core keeps; iip3 row at every corner (doc/notes, R6 and R16).
   * - R7
     - The input capacitance was left out of the S11 budget.
     - C_X of 2.7 to 3.4 pF gives S11 of -7 to -8.5 dB at 860 MHz.
     - Serious
     - C_X budget of 2 pF a side, cross-coupled neutralising cap_cmim (0.3 pF), and gm ro of the matching stage 24.
     - The sparam bench prints cx_pf_860mhz (0.68 pF at tt, extracted); input_match and stability rows at every corner.
   * - R8
     - The two-tone run at ordinary tolerances cannot resolve IM3 products 70 dB down, and tighter ones cost CPU time.
     - At reltol 1e-4 the IM3 products sit inside the simulator's acceptance band.
     - Serious
     - reltol 1e-5, vntol 1e-8 and an 80 ps step in the two-tone decks, with the accuracy runs recorded (half the step moves IIP3 by 0.003 dB; 160 ps breaks down and fails the settling test). The model-moving circuit fault (C3 drawn at 7 um) is aimed at the gain row, whose bench is the shortest.
     - doc/notes, R8 run; CI's run time in each closing note.
   * - R9
     - The gain formula was 3 to 5 dB optimistic.
     - It left out gds of M3, M4 and M5 and took Zin as R_S.
     - Minor
     - Target of 15 dB from Bae's kernel with the real Zin.
     - gain row (14.9 dB lowest in band at tt, extracted).
   * - R10
     - The headroom margins were smaller than the test signal's own swing.
     - At -25 dBm per tone Y swings 0.15 V and each output 0.2 V, so 0.1 V margins put M2 and M3 in triode on the peaks.
     - Minor
     - Margins of 0.2 to 0.25 V that include the swing.
     - iip3 row at ss_cold.
   * - R11
     - The output ports of the .sp analysis load the outputs at DC.
     - An unblocked 50 ohm port draws 9 mA from the output, and K reads above 1 on a collapsed circuit.
     - Minor
     - The output ports are DC-blocked, and the post checks the output DC before the two-port algebra.
     - tests/test_sparam.py, test_collapsed_output_common_mode_fails.
   * - R12
     - Long-channel mirror diodes would starve M2, M3 and M5.
     - A long diode sets M3's gate about 0.2 V under its threshold.
     - Minor
     - Each mirror diode has the channel length of the device it biases.
     - power row; vov3 in the iip3 bench.
   * - R13
     - The drive and its power reference were open.
     - A 1:1 balun from one 50 ohm source terminates each half in 25 ohm, and two antiphase sources put 3 dB on the main figure.
     - Minor
     - A 100 ohm differential source, and P_av = E^2/(8 x 100 ohm) per tone.
     - tests/test_twotone.py, test_hundred_ohm_load_takes_the_available_power.
   * - R14
     - The bias current line was short.
     - A 1:10 replica and 1:10 diodes take 1.3 mA between them.
     - Minor
     - Mirror diodes near 1:20 (M3 1:21.7, M5 1:17.4, set by run) and a corrected budget.
     - power row.
   * - R15
     - The coupling-capacitor area and corners were misstated.
     - A 5 MHz corner at tt moves to 9.3 MHz at ff_hot, next to the 10 MHz tone spacing.
     - Minor
     - Corners at or below 1 MHz at tt.
     - The layout's area figures (lna_match 20,228 um2, lna_cancel 138,200 um2) and the iip3 row at ff_hot.
   * - R16
     - The cancelling stage sat far from its cancellation condition.
     - At tt the effective (k3 gm3 + k5 gm5)/(k4 gm4) read 4.31 against (R_F + R_S)/R_S = 7.08, with a noise null of only -12.5 dB, so the IIP3 of +9.47 dBm rested on an unexplained sweet spot.
     - Serious
     - The current split was set through the M5 mirror diode, M3 widened to 300 um for its third-order sweet spot (vov3 134 mV), and M4 narrowed to 172 um, the widest that keeps 3 dB over the grounded copy. The ratio is 7.09 against 7.08 on the extracted core, with a -29.7 dB null. The OTA's first stage was lengthened so that the narrower follower still has gate headroom at ss_hot.
     - The null bench prints cancel_ratio, rf_rs_ratio and the null at every corner; the row cancel_condition holds the ratio within 15% at tt (doc/notes, R16).
   * - R17
     - The two-tone record had not settled when its FFT was taken.
     - Tones switched on at full level leave a decaying offset on every coupling capacitor (tau near 1 us), so IM3 moved 0.1 to 0.2 dB between the last two periods at -25 dBm and 2.3 dB at -35 dBm.
     - Serious
     - The tones rise under a raised cosine over the first 200 ns, and the post fails unless IIP3 over each of the last two periods agrees within 0.1 dB (0.003 dB at tt).
     - tests/test_twotone.py (drifting records fail, settled ones pass); iip3, cancel and mismatch runs print both periods. The model bench's 1 us fit records compare the last period with the one ending 200 ns earlier (tests/test_model.py).
   * - R18
     - The common-mode Rollet K was about 0.5 and on no row.
     - The neutralising capacitors add to Cgd in common mode, so the common-mode reverse term is 3 to 6 times the differential one from 2 to 10 GHz.
     - Serious
     - A centre-tapped MIM damper met the row on the first circuit but costs S11, noise figure, gain and IIP3. On the centred design it reaches 0.945 and takes iip3_cancel to 2.50 dB, so it was removed. Not met.
     - The row stability_cm (open in signoff/pending, doc/notes, common-mode stability); differential K at every corner and crossing.
   * - R19
     - The bad-input tests did not test bad input, and 18 of 44 mutations of the measurement code passed them.
     - A clean two-row file failed every post in the same way as the garbled ones, and a garbled sp.txt was never read behind op.txt.
     - Serious
     - Each post has a clean run of its bench's own shape and garbled copies that must fail with their reason; K, IM3 pairing, C_X, NF at 100 MHz and the loop's DC gain are tested against known answers.
     - tests/ (175 tests); 59 of 60 one-line mutations are caught, and linear interpolation of bands.at in place of logarithmic is a listed miss.
   * - R20
     - The start-up bench read the reference current across a fixed 3.67 kohm.
     - rppd moves about 10% at the wcs and bcs corners.
     - Minor
     - The current is the body current of the core resistor's own r3_cmc device.
     - startup row at every corner (doc/notes, R5 run).
   * - R21
     - The loop post read the crossing phase modulo 360 degrees and checked neither the DC gain's sign nor the output common-mode error.
     - A lag beyond 360 degrees would read as healthy.
     - Minor
     - The loop is broken at the OTA output with every M4 gate driven, the phase is unwrapped from DC, the DC gain must be positive and the common-mode error within 10 mV.
     - tests/test_loop.py; loop_stability at every corner (doc/notes, loop injection).
   * - R22
     - vbn4 reached the M4 gates without the filter that the other bias nets have.
     - OTA noise is common mode at the outputs and cancels only as far as the halves match.
     - Minor
     - No change. The noise bench prints the OTA's share, which is negligible because each M4 gate is fed through its 48 kohm rhigh against the coupling capacitor to Y.
     - noise bench, share_ota (1e-9 of the added output noise at 100 MHz, extracted, tt).
   * - R23
     - The r3_cmc model warns that V(i1,c) exceeds vmax.
     - Every run of the whole circuit prints the warning for the rhigh bias resistors, the replica's filters and the mixer stand-in.
     - Minor
     - None needed. The warnings come from Newton iterates while the operating point is found, and none is printed in the transient that follows.
     - doc/notes, R23 run.
   * - R24
     - The sparam post took the frequency of K's minimum over the whole sweep, and the cancel comparison was not at equal output level.
     - The grounded copy has 2.2 dB less gain.
     - Minor
     - k_min_mhz is taken inside 10 MHz to 10 GHz, and the cancel post also prints improvement_equal_output_db from the two output intercepts.
     - tests/test_sparam.py, tests/test_twotone.py; cancel bench (5.66 dB at equal output level against 3.44 dB at equal input, extracted, tt).
   * - R25
     - Two verification targets were wrong.
     - The IM3 slope above -25 dBm holds the fifth order of a cancellation point, and the OTA needs to reach past what vbn4 needs rather than vdd - 50 mV.
     - Minor
     - The slope is taken from -31 to -25 dBm (2.92 dB per dB for the worse product), and the row ota_margin holds the OTA's reach past vbn4 at 50 mV or more.
     - doc/notes, R8 run; ota_margin at every corner.
   * - R26
     - IIP3 is held at one temperature only.
     - tt at -40 and 125 C gives +1.8 and +3.0 dBm against +8.0 dBm at 27 C, because the reference's T/R current carries M3 and M5 through a sweet spot that sits at a falling current.
     - Serious
     - The sweet spot was found over process and temperature with fixed gate voltages (it sits at 7.7, 5.0 and 2.1 to 2.6 mA of M3 at -40, 27 and 125 C, nearly independent of process). M3 and M5 are fed from a threshold-referenced source in bias_ref less a PTAT share. IIP3 at +6 dBm at every corner was not reached in three attempts with the NF row held; the closest keeps ss_hot at +3.87 dBm on the schematic.
     - doc/notes, R26 sweet spot; stretch row iip3_corners at every corner; iip3 and iip3_mismatch rows.
   * - R27
     - The follower's branch runs out of headroom at ss_hot.
     - M3 had 176 mV of V_DS - V_DSAT and the OTA 62 mV of margin at ss_hot.
     - Serious
     - The lower hot current of the new bias gives back the headroom. V_CM stays at 0.35 vdd, and M4 keeps its 1 um channel.
     - iip3 bench prints vds3_margin_v, vsd5_margin_v and vg4_v at every corner (188 mV and 482 mV at ss_hot, schematic); ota_margin row (at least 101 mV, schematic).
   * - R28
     - The common mode is shown only by an unconditional K that no inductorless network reaches.
     - K_cm is 0.43 to 0.51 at every corner, and a centre tap grounded through 1 nH gives |Gamma_out,cm| of 1.45 at 2.82 GHz.
     - Serious
     - The cm_kick bench shows the stage stable with a tuner's terminations. stability_cm is printed at every corner and carries out_of_reach with five recorded attempts, the last being partial neutralisation, which takes the differential K below 1.
     - cm_damping row at tt, ff_cold and ff_hot; doc/notes, common-mode stability and R28 cm_kick.
   * - R29
     - The coupling capacitors are 10 to 60 times their gates, and the bias settles slowly.
     - C3 14.7 pF, C5 22 pF and C4 10.8 pF a side, lna_cancel 138,200 um2, gate time constants of 0.7 to 1.06 us.
     - Serious
     - Every coupling is two (C2 one) 45 um cap_cmim, 4.9 to 5.7 times its gate with the Miller term, with rhigh corners of 0.64 to 0.87 MHz at tt. The replica filters were cut from 150 to 18 kohm. The readiness row is still missed (1.7 to 3.9 us), because the pins' dc follows the input coupling after enable.
     - lna_cancel.area_um2 row; readiness row (pending); doc/notes, readiness after enable.
   * - R30
     - The core is common-centroid in one dimension, with unequal routing.
     - Half A's drain strap and gate bus are about twice half B's, and the neutralising cross-overs use different layers.
     - Serious
     - layout/core.py draws both cells in ABBA over BAAB with dummies, mirrored routing on the same layers, guard rings and straps sized for ff_hot.
     - DRC and LVS of both cells; the parasitics bench prints the outp/outn and g3p/g3n capacitances and their balance; doc/notes, R30 core layout.
   * - R31
     - The measurement tests miss realistic slips.
     - 28 of 43 fresh one-line mutations were caught.
     - Serious
     - A clean and a bad case for each slip of the list, with the product code mended where it let the slip through.
     - The test suite; doc/notes, R31 measurement tests (30 fresh mutations, 28 caught at first, both misses then covered).
   * - R32
     - The noise figure rests on the kit's channel noise.
     - The kit's tracker reports a channel-noise factor below 0.1.
     - Minor
     - One M3 was checked: the kit gives gamma near 0.90 at its bias, above 2/3, so the NF stands as simulated. A 1 dB, 10 degree balun imbalance moves IIP3 by about 0.5 dB.
     - doc/notes, R32 channel noise.
   * - R33
     - Supply power at ff_hot is 1.8 times typical.
     - 30.3 mW on the schematic at ff_hot.
     - Minor
     - The new bias lowers the hot current.
     - power bench at every corner through the stretch row power_corners; power row at tt.
   * - R34
     - Small repeats.
     - The two-tone step was written in three places, and make crossings exited 1 on a row.
     - Minor
     - The step is read from benches/tones_main.spice, and make crossings ignores missed rows.
     - tests/test_model.py, tests/test_sweep.py.
   * - R35
     - A gain step that halves M3, M5 and M4 moves the gain by about 1 dB.
     - The follower sets most of the output conductance.
     - Serious
     - A differential shunt across the outputs, two rppd resistors with an nMOS switch at the centre where it sits at V_CM. A fixed shunt gave a step of 4.5 to 8.5 dB over the corners, because the node's conductance follows gm4 and so temperature, so the switch's gate is driven to vbn4, where it sees V_GS4 and its conductance tracks gm4, and its length of 0.5 um keeps its own IM3 least. The switch's body-effect cubic term costs IIP3 with lg high at ff_hot, which stays open (doc/notes, gain step shunt).
     - gain_step_100, gain_step_860, low_gain_match, low_gain_stability, low_gain_noise, low_gain_iip3 and mode_change rows; the step_switch_polarity fault.
   * - R36
     - A quarter-scale loop-through cannot reach 3.5 dB NF.
     - The 50 ohm load a side alone gives 3.6 dB.
     - Serious
     - lna_through is built at 0.4 of M3 and M5 and 0.3 of M4 for the power left under 24 mW. Its NF misses 6 dB at the hot corners and stands in signoff/pending (doc/notes, loop-through sizing).
     - through_noise row; signoff/pending.
   * - R37
     - The two-tone benches of the modes would not fit CI.
     - Thirty-seven two-tone runs and the model bench come near 20 minutes.
     - Minor
     - The two-state two-tone row runs at tt, ss_cold and ff_hot, and the step's sparam, noise and mode rows at every corner. A three-period record (600 ns) drifts by 0.42 dB at ff_hot and one with a 400 ns ramp by 0.28 dB, so the five-period record stays (doc/notes, two-tone record length). Drawing bias_ref made every transient dearer, because the extraction gives each finger its own transistor: a two-tone run at tt took 85 s with bias_ref as a schematic and 140 s extracted, at the same timepoints and iterations. The tests and the drawn cells' own configurations run beside the whole LNA's in CI, the longest project rows start first, and the start-up faults are judged on bias_ref's three corners.
     - CI run time in the closing record.
   * - R38
     - A ring that falls to 0.1 of its peak in 20 ns may have a damping ratio of 0.004.
     - Q up to 27 at 1 GHz passes such a test.
     - Serious
     - cm_kick fits frequency and decay and requires a damping ratio of at least 0.1, with the bond wires stepped by 0.25 nH.
     - cm_damping row; tests/test_cm_kick.py.
   * - R39
     - A shorter M4 raises V_GS4.
     - At 0.5 um the threshold rises and takes headroom away.
     - Minor
     - M4 stays at 1 um.
     - ota_margin row; vg4_v printed at every corner.
   * - R40
     - The cancellation condition holds at tt only, and the NF at ff_hot follows it.
     - I4 was the difference I3 - I5 of two mirrored currents, so the condition ran from -24% at ss_cold to +54% at ff_hot, with NF 4.24 dB at ff_hot.
     - Serious
     - I4 is set directly: ibn4 flows into M4D, a diode of the M4 replica, so I4 is 20 ibn4, and the replica loop sets the M5 gates. The condition is -9.1% to +4.6% on the schematic and NF at ff_hot 3.90 dB (doc/notes, R40 condition at every corner).
     - cancel_condition_corners row at every corner (binding); the null bench prints I3, I5, I4, gm3, gm5, gm4, gmb4, k3, k5 and k4.
   * - R41
     - The threshold-referenced loop leaves regulation at ss_cold.
     - MPX had 37 mV across it against a V_DSAT of 194 mV, because the loop stacked two V_GS under it.
     - Serious
     - A two-stage loop with MNB on vss and MPR feeding RVT, compensated by CM across MNA (doc/notes, threshold loop oscillation). Its devices keep 0.10 V or more beyond V_DSAT at every corner.
     - loop_headroom row (at least 50 mV, tl_margin_v from the loop bench) at every corner.
   * - R42
     - The start-up row judges only the beta multiplier.
     - A dead threshold-referenced loop, which sources ibn3 and ibn4, passed.
     - Serious
     - The startup post judges the loop's resistor current at each event against its design value at each corner, as it does the reference's. The loop is lifted from its zero state by MPU, not by MPINJ (design note on R26 corrected).
     - startup row; fault tests/faults/no_loop_pullup.patch (MPU removed) caught by spec:startup.
   * - R43
     - Readiness after enable is held back by the bias, and the pending reason named the input coupling.
     - 2.78 us at tt and 3.90 us at ss_cold, with the output common mode at 0.16 V 0.5 us after enable.
     - Serious
     - A window of about 0.8 us after enable shorts the rhigh of the M2, M3 and M5 gates and the replica's filters through transmission gates. Readiness is 0.83 to 1.75 us on the schematic (doc/notes, readiness after enable).
     - readiness row at every corner.
   * - R44
     - The disabled state floats.
     - The ready bench's operating point with en low converged only through the transient fallback.
     - Minor
     - Every gate line sits at a rail with en low, and vbn4 and the M4 gates are parked by a 1 Mohm divider.
     - idle_current row (at most 10 uA at tt; 1.06 uA on the schematic), idle_ua printed at every corner.
   * - R45
     - The tests missed slips in the newest code.
     - 45 of 53 one-line mutations were caught.
     - Minor
     - A known-answer case, with its clean case, for each slip: the later of the two settling times and the period-end stamp in rigtune/ready.py, two rings and the amplitude floor in cm_kick, a raw file whose point count disagrees with its header, a record exactly two periods long, and the noise-current assertion with no absolute tolerance.
     - tests/test_ready.py, tests/test_cm_kick.py, tests/test_noise_shares.py, tests/test_twotone.py, tests/test_model.py.
   * - R46
     - Documents trailed the design.
     - The datasheet described the T/R reference, the README R_F drawn in ABBA rows that the script did not draw, and the sweep was from the design before the threshold bias with two periods.
     - Minor
     - R_F is drawn as interleaved units with end dummies, the noise post groups extracted fingers by device, the sweep's model decks run the benches' own five periods, and the README and datasheet were regenerated.
     - README, doc/datasheet.md, doc/iip3_sweep.csv.
   * - R47
     - CI's cost grew with the five-period two-tone runs.
     - 142 CPU-minutes in a fresh clone.
     - Minor
     - .ci/run prints its wall time and CPU-minutes.
     - The closing record of each change.
   * - R48
     - A fixed current share cannot hold the condition within 15% at both ss_cold and ff_hot.
     - The best fixed share gives -15% at ss_cold and +19% at ff_hot, because M4 sits in moderate inversion.
     - Serious
     - ibn4 is 2.4 times the threshold loop's current plus 0.27 times the beta multiplier's, so the share rises at fast process and heat (0.35 at ss_cold, 0.49 at ff_hot).
     - cancel_condition_corners row; the null bench's printed shares.
   * - R49
     - A window that shorts every rhigh leaves readiness over 2 us at ss_cold, and switches on the OTA's output take the loop's margin.
     - With switches on the OTA's output the loop runs near 30 deg while the window is closed.
     - Serious
     - vbn4 and the M4 gates stay out of the window and are parked. In this design the OTA drives vbp5, and the window does short the M5 gates: the loop bench with every switch held closed gives 14 deg at tt and 21 deg at ss_cold, a ring that dies inside the window (doc/notes, window switches and the replica loop).
     - readiness row at every corner; loop bench run once with the switches closed.
   * - R50
     - Parking the bias near its operating values conflicts with an off state.
     - An M2 gate near its operating value leaves about 0.6 mA a half flowing with en low.
     - Serious
     - The M2, M3 and M5 gate lines sit at the rails that turn them off, and only vbn4 and the M4 gates are parked.
     - idle_current row.
   * - R51
     - CI is near its ceiling before the modes.
     - 142 CPU-minutes against 160 on 8 cores.
     - Minor
     - The ready bench runs at a 0.5 ns step, and .ci/run prints wall time and CPU-minutes.
     - The closing record of each change.
   * - R52
     - A clone with the shared folder beside it can hide a configuration that reads the lock directly.
     - CI passes only with the lock beside it.
     - Minor
     - CI runs in a fresh clone with nothing beside it, and `signoff lock` is run once with the lock beside it.
     - The closing record of each change.
   * - R53
     - lna_through's follower loads Y with lten low.
     - ff_hot at 1.08 V gives 9.61 dB, because M4T keeps a channel on the floating ltp.
     - Serious
     - Pull-ups hold ltp and ltn at vdd with lten low, giving 10.21 dB.
     - gain_low_supply_hot row.
   * - R54
     - The documents described the top level before lna_through.
     - S11 at tt read -18.65 against -11.5 dB, and readiness needs 330 pF coupling, unnamed.
     - Minor
     - Regenerated from the shipped tree's CI run; the pin tables name 330 pF a side.
     - make datasheet.
