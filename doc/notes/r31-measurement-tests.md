# R31: slips in the measurement code

Every post of the benches and the model bench's fit is tested on records written by tests/cases, whose figures are known in closed form. The slips below are the ones that a one-line change of the measurement code can make without failing a bench. Each now has a test with a clean record beside the bad one, and where the code accepted the bad record it was changed to refuse it.

## Slips and their tests

| slip | what the code does | test |
|---|---|---|
| equal tones | one_period fails unless the two tones differ, whatever list the post was given | test_twotone.py::test_equal_tones_fail, test_bad_tone_list_fails |
| common-mode K taken over the band | the minimum is taken from 10 MHz to 10 GHz, and the test's dips at 20 MHz and 5 GHz are found in either order past a shallower one in the band and deeper ones below 10 MHz and above 10 GHz | test_sparam.py::test_common_mode_k_is_taken_over_the_whole_sweep |
| rfloat1 swallowing rfloat10 to rfloat12 | a vector is a device's source only if its name is the device's followed by an underscore | test_noise_shares.py::test_device_name_that_prefixes_others_stays_apart |
| loop lead that falls away before the crossing | the lead is checked at every point up to the crossing | test_loop.py::test_lead_that_falls_away_before_the_crossing |
| start-up record cut inside its last window | start_time fails unless its window lies inside the record, in whatever order the windows are listed | test_noise_startup_null.py::test_record_cut_inside_its_last_window_fails |
| rows longer than the header | a row with more fields than names fails, and so does a header one name short | test_bad_input.py::test_garbled_copy_fails (long row, short header) |
| unequal IM3 products in the model's fit | a3 comes from the worse product, on either side | test_model.py::test_cubic_fit_takes_the_worse_product |
| compressive fifth order | the slope must be within 0.5 dB per dB of 3 on both sides | test_model.py::test_slope_bound_holds_on_either_side |
| model IIP3 5 dB low | iip3_error_db is a magnitude, taken in model.compare | test_model.py::test_comparison_gives_the_iip3_error_either_way, test_comparison_fails_with_either_side |
| emf and pin columns swapped | a tone at the pins larger than at the emf fails, because a resistive or capacitive input behind the 100 ohm source and its coupling capacitors always takes less than the emf | test_twotone.py::test_swapped_emf_and_pin_columns_fail |
| garbled time or frequency column | a letter or NaN in the scale fails in the reader, and a scale that does not rise from row to row fails in read_sweep | test_bad_input.py::test_garbled_copy_fails (scale letter, scale nan, scale order, scale repeat) |

The two-tone step is read from benches/tones_main.spice (`.param tstep`) by twotone.deck_step, which fails on a missing file, a missing or repeated line, a value that is not a SPICE number and a step outside 1 ps to 1 ns. The model bench writes its decks at that step, and the band sweep halves it until the upper tone has 100 samples a cycle. test_model and test_sweep check both on decks of 80 and 40 ps.

## Mutation run

Thirty one-line mutations were applied, one at a time, to a copy of the work tree (without .git and build), and `python3 -m pytest -q -x tests` was run in the copy. A mutation counts as caught when pytest exits non-zero. The table names the first test that failed.

| | file | mutation | first failing test |
|---|---|---|---|
| 1 | twotone | IM3 divided by 3 instead of 2 in IIP3 | test_model.py::test_comparison_gives_the_iip3_error_either_way |
| 2 | twotone | max for min of the two IIP3 | test_twotone.py::test_worse_product_is_taken_on_either_side |
| 3 | twotone | products listed in the wrong order | test_twotone.py::test_each_product_is_read_against_its_own_tone |
| 4 | twotone | 4 for 8 in the available power | test_twotone.py::test_cubic_matches_closed_form |
| 5 | twotone | settling test one-sided | test_twotone.py::test_unsettled_record_fails |
| 6 | twotone | gain inverted | test_model.py::test_comparison_gives_the_iip3_error_either_way |
| 7 | twotone | equal-tone test `<` for `<=` | test_twotone.py::test_equal_tones_fail |
| 8 | spicedata | complex vectors conjugated | test_loop.py::test_two_pole_loop |
| 9 | spicedata | rising-scale test `<` for `<=` | missed on the first run, now test_bad_input.py::test_garbled_copy_fails (scale repeat) |
| 10 | sparam | min for max of S11 | test_sparam.py::test_worst_gain_and_s11_in_band_are_taken_either_way |
| 11 | sparam | common-mode K over the band | test_sparam.py::test_common_mode_k_is_taken_over_the_whole_sweep |
| 12 | sparam | pin capacitance without its factor 2 | test_sparam.py::test_pin_capacitance_of_a_known_input |
| 13 | sparam | S matrix transposed | test_sparam.py::test_gain_into_open_output_and_s11 |
| 14 | bands | interpolation in linear frequency | test_noise_startup_null.py::test_null_depth_and_ratio |
| 15 | noise | T0 of 300 K | test_model.py::test_comparison_gives_the_iip3_error_either_way |
| 16 | noise | device prefix without the underscore | test_noise_shares.py::test_device_name_that_prefixes_others_stays_apart |
| 17 | noise | noise voltage taken as power | test_noise_shares.py::test_shares_count_each_device_once |
| 18 | loop | lead checked at the crossing only | test_loop.py::test_lead_that_falls_away_before_the_crossing |
| 19 | loop | margin as 180 minus the phase | test_loop.py::test_two_pole_loop |
| 20 | loop | last point below 1 for the first | test_loop.py::test_two_pole_loop |
| 21 | loop | min for max of the OTA's reach | test_loop.py::test_ota_reach_and_margin |
| 22 | startup | sample before the band entry | test_noise_startup_null.py::test_start_after_each_event_of_the_bench |
| 23 | startup | min for max over the events | test_noise_startup_null.py::test_largest_event_is_taken |
| 24 | startup | window's event for its end in the record check | test_noise_startup_null.py::test_record_cut_inside_its_last_window_fails |
| 25 | model | argmin for argmax of the products | test_model.py::test_cubic_fit_takes_the_worse_product |
| 26 | model | slope check one-sided | test_model.py::test_slope_bound_holds_on_either_side |
| 27 | model | iip3_error_db without its magnitude | test_model.py::test_comparison_gives_the_iip3_error_either_way |
| 28 | model | 3/4 for 4/3 in a3 | test_model.py::test_cubic_fit_recovers_a3_with_its_sign |
| 29 | cancel | improvement taken the wrong way round | test_twotone.py::test_cancel_module_subtracts_the_grounded_copy |
| 30 | sweep | step halved against the lower tone | missed on the first run, now test_sweep.py::test_step_keeps_a_hundred_samples_a_cycle at 125 MHz |

The first run caught 28 of 30. Mutation 9 let a repeated time or frequency point through, which no garble made, and mutation 30 gives the same steps as the original at all six centres of the sweep. Both then got a case (a scale that repeats one point, and a centre of 125 MHz, where 80 ps gives the upper tone 96 samples a cycle and the lower one 104), and a rerun of the two mutations on the extended suite caught both. Two of the slips in the table above were also tried as mutations on the extended suite and caught: `<` for `!=` in the reader's field count, and the emf and pin vectors swapped in analyse's defaults.

## Runs

The posts that changed were run on the schematic at tt with `signoff sim signoff/rigtune.toml BENCH --corner tt --samples 0 --schematic` for iip3, cancel, startup, sparam, loop, noise and null. Every one printed its figures at the time of the run (iip3 +9.69 dBm, iip3_cancel 4.70 dB, start-up 0.08 us, K 1.73, phase margin 61.7 deg, NF 2.29 dB), so none of the new refusals fires on a real record. The model bench was not run, because it starts three ngspice runs at once. Its comparison and the step of its decks are tested on synthetic records and a stand-in ngspice.
