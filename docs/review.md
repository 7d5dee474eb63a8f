# Review table

Each finding of the plan's design review (doc/design_review.rst) with the bench, row or test that
answers it and its result now. Figures are from the schematic at the typical corner unless a row
says otherwise; RESULTS_RUN gives the run.

| finding | answered by | result now |
|---|---|---|
| R1 reset loop under-damped | pm bench, reset_phase_margin row; recovery bench, 3.5 full scale of each sign, recovery_single_reset row | R1_RESULT |
| R2 window spread over the corners | window bench, window_hold and window_reset rows and their mismatch rows | R2_RESULT |
| R3 loop gain over the excursion | lin bench, nonlinearity row, both window edges and the centre | R3_RESULT |
| R4 one supply | two supplies through 0.5 Ohm and 2 nH in every bench; enc bench prints vdda_to_sh_db | R4_RESULT |
| R5 sequencer timing | sequencer bench cases (logic_bench row); function bench with leakage opposite to POL and a photon 1 us after a reset | R5_RESULT |
| R6 CI time | CI prints its wall time; docs/ci.md gives the timed runs | R6_RESULT |
| L1 no DC point with the switch open | transients start with a reset; enc and pm use a 1 GOhm noiseless path | L1_RESULT |
| L2 VBN kicks | startup row; recovery row | L2_RESULT |
| L3 recovery baseline | recovery bench takes the shaper level before the event, leakage on | L3_RESULT |
| L4 discriminator hysteresis | comp bench (hysteresis_mv) | L4_RESULT |
| L5 charge-gain spread | charge_gain_top and charge_gain_bottom stretch rows | L5_RESULT |
| L6 DC path in the enc bench | 1 GOhm across 40 fF, a 4 kHz pole | L6_RESULT |
| second review, case 1 | sequencer bench case "request stays set" | CASE1_RESULT |
| second review, case 2 | window_hold_offset and window_reset_offset rows | CASE2_RESULT |
| second review, case 3 | rise and pm benches with the shaper, discriminator and window on OUT | CASE3_RESULT |
| second review, case 4 | loop_single_crossing, reset_loop_single_crossing, ota_single_crossing, local_loop1/2 margin and speed rows | CASE4_RESULT |
| second review, case 5 | sequencer bench cases "one-clock rst_n pulse" and "rst_n pulse between clock edges" | CASE5_RESULT |
