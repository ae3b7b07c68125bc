Design review
=============

The architecture was reviewed before design work began. Each finding below is restated in the project's terms with the case that breaks it, how serious it is, what was done, and the run or test that covers it. Figures quoted here are from the schematic at tt unless a corner is named.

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
     - M4 is 400/1 um in moderate inversion and V_CM is 0.35 vdd, which leaves 199 mV between vbn4 and vdd at ss_hot. The OTA's output stage was to reach vdd - 50 mV, and reaches only vdd - 65 mV at tt and vdd - 100 mV at ss_hot while the loop still regulates (listed in signoff/pending).
     - The loop bench prints vbn4_headroom_v, cm_error_v and ota_reach_v (328 mV, 0.15 mV and 65 mV at tt); function and loop_stability rows at every corner.
   * - R2
     - Coupling capacitors sized against Cgs alone leave part of the matching stage's noise and IM3 uncancelled.
     - The Miller term of M3 and M5 (Cgd times the X-to-O gain) shrinks their share of v_X, so the effective ratio falls from 7 to about 5.
     - Serious
     - Every coupling capacitor is at least 3 times its gate's capacitance with the Miller term (C4 is 4.1 times the M4 gate, C3 and C5 far more).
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
     - The model fits a3 from its own two-tone run at 97/103 MHz and -31 dBm, with the slope checked at a second level.
     - Not built yet (model bench, listed in signoff/pending).
   * - R5
     - The first start-up figure passed a dead reference.
     - A reference stuck at zero settles at once to its own final value and reads 0 us.
     - Serious
     - Per event, the time after which the current stays within 10% of its settled value, and the run's length when it never does or settles outside 0.5 to 2 times its design value.
     - tests/test_noise_loop_startup.py (dead, ringing and runaway references); startup row at every corner. The planted fault that removes the start-up device is not built yet.
   * - R6
     - A strong-inversion constant-gm reference moves M3 and M5 off the IIP3 sweet spot at the hot corners.
     - Bias current 1.65 to 2.2 times typical at ss_hot and ff_hot takes V_GS - V_T of M3 from 110 mV to about 240 mV.
     - Serious
     - The beta multiplier's core runs in weak inversion, where its current goes as T/R.
     - The iip3 bench prints vov3 (179 mV at tt); iip3 row at every corner.
   * - R7
     - The input capacitance was left out of the S11 budget.
     - C_X of 2.7 to 3.4 pF gives S11 of -7 to -8.5 dB at 860 MHz.
     - Serious
     - C_X budget of 2 pF a side, cross-coupled neutralising cap_cmim (0.22 pF), and gm ro of the matching stage 24.
     - The sparam bench prints cx_pf_860mhz (0.30 pF at tt); input_match and stability rows at every corner.
   * - R8
     - The two-tone run at ordinary tolerances cannot resolve IM3 products 70 dB down, and tighter ones cost CPU time.
     - At reltol 1e-4 the IM3 products sit inside the simulator's acceptance band.
     - Serious
     - reltol 1e-5, vntol 1e-8 and a 10 ps step in the two-tone decks, with the accuracy run recorded.
     - doc/notes, R8 run; CI's run time in each closing note.
   * - R9
     - The gain formula was 3 to 5 dB optimistic.
     - It left out gds of M3, M4 and M5 and took Zin as R_S.
     - Minor
     - Target of 15 dB from Bae's kernel with the real Zin.
     - gain row (14.4 dB lowest in band at tt).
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
     - Mirror diodes near 1:20 (1:15.5 for M5) and a corrected budget.
     - power row (17.4 mW at tt).
   * - R15
     - The coupling-capacitor area and corners were misstated.
     - A 5 MHz corner at tt moves to 9.3 MHz at ff_hot, next to the 10 MHz tone spacing.
     - Minor
     - Corners at or below 1 MHz at tt.
     - The layout's area figure (not drawn yet) and the iip3 row at ff_hot.
