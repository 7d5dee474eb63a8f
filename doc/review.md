# Review table

Each finding of the plan's design review (doc/design_review.rst) with the bench, row or test that
answers it and its result now. Figures are the worst over the corners from the fresh-clone CI run of
9544cdf (README results), on the extracted charge amplifier and bias wherever a bench holds them,
with the sequencer's logic co-simulated in the whole-channel benches, unless a row says otherwise.

| finding | answered by | result now |
|---|---|---|
| R1 reset loop under-damped | pm bench, reset_phase_margin row; recovery bench, 3.5 full scale of each sign, recovery_single_reset row | reset margin at least 57.6 deg (ff_hot, 70 C), one crossing; a 3.5 full-scale reset of either sign leaves at most 0.14 % of the full-scale peak after 2 us (ss_cold) and never reaches the opposite threshold |
| R2 window spread over the corners | window bench, window_hold and window_reset rows and their mismatch rows | hold 1.25 to 1.49 full-scale steps over the corners (at least 1), reset at most 3.83 (at most 4); mismatch samples hold at least 1.39, reset at most 3.52 |
| R3 loop gain over the excursion | lin bench, nonlinearity row, both window edges and the centre | 0.15 to 0.30 % of full scale over the corners (at most 1), with the damped trapezoid (plain trapezoid's ringing had read 0.66 to 0.83 %); open-loop gain above 19000 over +/-115 mV after the node-Y cascode (a DC sweep on the first landing's schematic, run outside CI) |
| R4 one supply | two supplies through 0.5 Ohm and 2 nH in every bench; enc bench prints vdda_to_sh_db | VDDA to shaper output +31.5 dB at its peak at typical; the comparators still draw a VDDA current that depends on their output (doc/failures.md) |
| R5 sequencer timing | sequencer bench cases (logic_bench row); function bench with leakage opposite to POL and a photon 1 us after a reset | sequencer bench 0 failures on the RTL (logic_bench) and on the synthesised netlist (logic_gates, in CI); function bench 0 errors at every corner and in 5 mismatch samples |
| R6 CI time | CI prints its wall time; doc/ci.md gives the timed runs | met since the whole-channel decks run the sequencer's logic co-simulated: the fresh-clone CI of a9c8669 took 15 min 51 s and 106.2 core-minutes on 8 cores (aims 30 minutes and 150 core-minutes); the runs before, with the transistor sequencer, took 42 to 50 minutes and 282 to 344 core-minutes |
| L1 no DC point with the switch open | transients start with a reset; enc and pm use a 1 GOhm noiseless path | met: every transient starts in reset; the enc and pm decks hold the 1 GOhm path with noisy=0 |
| L2 VBN kicks | startup row; recovery row | start-up at most 110 us (at most 200); recovery met |
| L3 recovery baseline | recovery bench takes the shaper level before the event, leakage on | recovery at most 0.14 % (at most 1), the residual taken over whole clock periods (doc/failures.md) |
| L4 discriminator hysteresis | comp bench (hysteresis_mv) | trip difference 0.26 to 0.27 mV on the 1 mV/us ramp, each edge's delay included (row at most 0.5 mV); the static hysteresis is smaller and not measured; offset within 0.005 mV |
| L5 charge-gain spread | charge_gain_top and charge_gain_bottom stretch rows | 21.5 to 29.1 mV/fC, a spread of 35 % against the 5 % aim: unmet as expected, stretch row |
| L6 DC path in the enc bench | 1 GOhm across 40 fF, a 4 kHz pole | met by construction; ENC 146 to 204 e- rms over the corners (an estimate from .noise) |
| second review, case 1 | sequencer bench case "request stays set" | fixed: the reset repeats for as long as a request stays set, with no retry counter and no stuck flag; the case passes |
| second review, case 2 | window_hold_offset and window_reset_offset rows | fixed as rows: with 6 mV in the worst direction hold is at least 1.13 (ff_hot) and reset at most 3.98 (ss_cold), both met with little room |
| second review, case 3 | rise and pm benches with the shaper, discriminator and window on OUT | fixed: phase margin at least 76.4 deg, rise time at most 32.6 ns with the loads |
| second review, case 4 | loop_single_crossing, reset_loop_single_crossing, ota_single_crossing, local_loop1/2 margin and speed rows | the M3 loop was at 11 deg and is now compensated: on the extracted core the local-loop margins are at least 53.2 deg and the crossovers at least 7.2 times the main loop's (estimates); one unity crossing everywhere |
| second review, case 5 | sequencer bench cases "one-clock rst_n pulse" and "rst_n pulse between clock edges" | fixed: RST_N parks the sequencer at the start of a reset pulse; both cases pass |
| S1 input device on the shared supply | VDDP pin for the input stage; psr bench, rows psr_vdda and psr_vddd | VDDA 0.0017 and VDDD 0.00006 full-scale peaks per mV at tt (at most 0.1); VDDP 2.5 full-scale peaks per mV, stated in the README for the board's bypass |
| S2 wrapped phase margin | margins computed in clezta/local.py and folded into (-180, 180]; tests on a loop read two turns later and an inverted loop | met: every margin is folded; pm 76.4 to 79.0 deg, reset 57.6 to 62.9 deg over the corners |
| S3 CI cost | .ci/run prints wall and CPU time; doc/ci.md | met: 15 min 51 s and 106.2 core-minutes (a9c8669). The sequencer's logic runs in ngspice's d_cosim with transistor cells at its boundary, window and recovery take about 20 s a run, and function about 10 minutes, because it clocks the sequencer's cells beside the channel for their supply current; earlier attempts (the clock gate, one window transient, clock edges, gear, damped trapezoid) are in doc/ci.md |
| S4 reset dead time | the model's count loss against rate (`make records`, doc/records/rate_*.csv, doc/datasheet.md); one transistor count-rate run against the model (doc/rate.md) | the model's throughput curve is built: at tt 8 to 12 % of the photons above threshold are lost at 70 to 110 kcps, 39 to 43 % at 470 kcps and 73 to 76 % at 1.24 Mcps (the two leakage signs); below 100 kcps the 100 pA leakage alone fills the window every 25 to 30 us and blanks 7 to 8 % of the time. The transistor run at 1 Mcps counts 55 hits and 48 resets of 193 photons, the model 57 and 46. The blanking set from the measured recovery and the shaper input clamp are not built, so t_blank stays 1.5 us |
| S5 two document folders | one doc/ folder | met |
| S6 noise from the sinks and the reset string | enc bench and ngspice's per-device summary | the input sinks copy a unit of their own with 0.7 V of degeneration and the reset string sits in an n-well tied to IN: ENC at tt 182.5 to 165.9 e- rms on the extracted core, M1 about half of the output noise power |
| T1 room above the baseline with split supplies | M7 family and M8 on VDDP; lin and window crossing runs with VDDP and VDDA at opposite ends | nonlinearity 0.29 and 0.38 % (before the damped trapezoid); window reset with the offset budget 4.04 full-scale steps at VDDP 1.71 V, VDDA 1.89 V, then 3.98 after Cf was redrawn (met; doc/crossings.md) |
| T2 clock gating alone | measured first (doc/ci.md) | the gate made the run slower and was withdrawn |
| T3 supply current without VDDP | idd_ma sums VDDP, VDDA, VDDD and IREF in clezta/measure.py, with a test for each pin left out | 0.758 mA at tt on the extracted core (at most 1.1), a time-weighted mean (the sample mean had read 0.876); with the logic co-simulated, the function deck clocks the sequencer's cells beside the channel so that their current stays in the figure |
| T4 gated clock losing counts | sequencer bench cases for crossings while idle and requests around the end of blanking | the cases pass on the RTL and on the gate netlist (logic_gates row, in CI); the gate itself was withdrawn |


## Review of the third landing

Figures from the runs named in each row: single-bench runs with `signoff sim ... --samples 0` on
2026-12-24 (charge amplifier and bias extracted, the other blocks from their schematics), `make
crossings` of da7a9ff (doc/crossings.md), `make dispersion` (doc/records/threshold_dispersion.csv),
and the fresh-clone CI run named in the README's results, whose figures replace the single runs'
where the README gives them.

| finding | answered by | result now |
|---|---|---|
| U3 one planted fault in a schematic | tests/faults/comp_load_digits.patch: one of the comparator's pair loads typed 257 um long instead of 275 um; [[fault]] comp_load_digits fails spec:discriminator_offset | with the patch the discriminator's offset reads -3.105 mV at tt, -2.900 at ss_cold and -3.445 at ff_hot (limit +/- 0.5); without it 0.002 mV. Two faults now patch schematics (shaper_r2_length, comp_load_digits) and one the layout |
| U4 crossings stale, window deck not run at them | `make crossings` runs function, window and recovery at every crossing corner (the split decks at the two VDDP corners); crossings/summary.py writes the table; the window deck stops its approach while BUSY is high, so a trip at the end of either approach is read inside the run | the full run of da7a9ff: every row held at every crossing, function 0 errors everywhere, no "too late to judge"; closest: window reset with the offset budget 3.987 at ss_hot (at most 4), hold with the budget 1.043 at ss_passives_low (at least 1), recovery 0.52 % at ff_passives_high (at most 1) |
| U5 threshold spread not measured | `make dispersion`: 30 fixed-seed samples at tt of the discriminator's input offset (a +/- 10 mV two-way ramp) and the shaper's baseline against VREF; doc/records/threshold_dispersion.csv; the datasheet's threshold dispersion section | sigma 0.316 mV (291 e-, 1.35 keV) for the discriminator and 0.753 mV (695 e-, 3.23 keV) for the baseline, 0.816 mV (754 e-, 3.50 keV) together (schematic). Three sigma of the rising threshold, 2.47 mV, is over the 2 mV offset budget: in signoff/pending as threshold_dispersion_untrimmed until the per-channel trim is built |
| U6 VDDP advice not simulated | psr bench: a second run with the detector's return on VDDP (psr.vddp_return_fs); the datasheet's Supplies section gives both | return on ground 2.47 full-scale peaks per mV at tt, return on VDDP 0.247 (about a tenth), the same at ss_cold and ff_hot; no row judges it. The ENC share of VDDP noise with the return on VDDP was not recomputed |
| U7 supply current from a copy of the sequencer | benches/idle.spice: the whole channel with the synthesised sequencer on transistors, clock running, no event; idd_ma over 2.5 to 3.0 us; the function deck dropped its copy of the cells; `make` runs function at tt alone | 0.749 mA at tt (at most 1.1), 3.3 minutes a run; `make` takes about 14 s after its build. The idle deck's sequencer is the Yosys netlist (build/seq.spice), not the routed one, whose clock tree and buf_8 output drivers it lacks: not run with the routed netlist |
| U8 model without the shaper's and discriminator's offsets | the model bench takes at each corner the window's trip distances, the shaper's baseline against VREF with and without 100 pA, the discriminator's offset and hysteresis, the window comparators' delay and OUT's release level (model/bench.py, benches/model_offsets, model_comparators, model_release); the rate bench and the rate_agreement row at every corner | single runs after the merge: hits transistors/model 16/16 at tt, 16/16 at ss_cold, 17/16 at ff_hot (hit_excess -2, -2, -1, at most 0); the 1 Mcps train (make rate-transistors, tt) 55/56 hits, 48/47 resets. CI's figures are in the README |
| U10 model linearity record cannot stand for the row | model/records.py: start positions from each corner's window, the gain to the window plus one full-scale step, the model at the lin bench's own positions and charges beside the lin bench (doc/records/lin_events_*.csv, summary.csv); the record and the datasheet label it the amplifier's gain alone | amplifier gain alone 0.018 / 0.088 / 0.058 % (tt / ss_cold / ff_hot); at the lin bench's events the model reads 0.084 / 0.316 / 0.319 % against the lin bench's 0.114 / 0.301 / 0.287 % (differences -0.031, +0.015, +0.031), `make records` of 37963c8 |
| U9 window bench read the reset depth low | window bench: approach current switched off by BUSY, step from lines fitted before and after each event, baseline from a line after the reset (clezta/post.py, tests); then R_x from 31 to 33 segments, d = (2/33) VREF = 60.6 mV | read correctly with 31 segments window_reset_offset was 4.046 at ss_cold (missed); with 33 segments 3.935 at ss_cold, 3.563 at tt, 3.314 at ff_hot, hold with the budget at least 1.070 (ff_hot); mismatch samples hold at least 1.289 and reset at most 3.496 |
| U11 gate-level run and boundary cells not the timed netlist | the flow bench runs the logic bench on its own routed 6_final.v (flow.gates_failures, row logic_gates), so the flow runs once; spice/seq_cosim.spice uses the routed netlist's port cells (clkdlybuf4s15_1 on the inputs and RST, buf_8 on HIT and BUSY); flow/boundary.py compares them in every flow run (tests/test_boundary.py); the flow's constraints carry the channel's real output loads | gates_failures 0 on the routed netlist; flow slack 0.630 ns slow, 0.158 ns fast, 0 violations; window figures moved by at most 0.005 full-scale steps with the routed cells |
| U1 counting resumes before the recovery is measured | recovery bench: the residual from the end of blanking on (recovery.blank_end_pct, row recovery_blank_end) and the dead time (row dead_time), four runs (3.5 full-scale resets of both signs, 100 pA into and out of IN); lin bench: two more resets as the sequencer runs them, each followed by a full-scale event that arrives as blanking ends, 100 pA into and out of IN | dead time 0.89 us at every corner (at most 1.0); residual at the end of blanking 0.68 % at tt, 0.66 % at ff_hot and 1.19 % at ss_cold, over its 1 %: in signoff/pending with three recorded attempts (doc/failures.md); the events at the end of blanking peak within 0.3 % of the line, nonlinearity 0.12 % at tt and 0.30 % at ss_cold (at most 1) |
| U2 each reset blanks 2.1 us | the shaper hold (spice/shaper.spice, hold bench, row hold_switch_ron) and the new phases in rtl/seq.sv (reset 360 ns, settle 100 ns, blanking 430 ns); the model's count loss at every corner (rows count_loss_250k and count_loss_10k) | dead time 0.89 us from 2.1 us; count loss at 250 kcps at most 19.0 % (ff_hot) from 31 %, at 10 kcps at most 4.7 % (ss_cold) from 7.9 %; rate_agreement met at every corner (within 2 hits) |

## Review of the dead-time plan

Figures from single-bench runs with `signoff sim ... --samples 0` on 2026-12-24 at tt, ss_cold and
ff_hot (charge amplifier and bias extracted, the other blocks from their schematics); the
fresh-clone CI run of d0723e9 in the README gave the same figures for every row named here.

| finding | answered by | result now |
|---|---|---|
| V1 the hold takes away the shaper's leakage level | recovery and lin benches with 100 pA of both signs; t_blank from the recovery bench at ss_cold | the returning level is most of the residual at the end of blanking: 0.68 % at tt, 0.66 % at ff_hot, 1.19 % at ss_cold (row at most 1 %, missed at ss_cold and listed in signoff/pending); a second part is OUT's own settling after the reset switch opens, seen once HOLD opens |
| V2 a standard NMOS hold switch does not conduct at ss_cold | low-Vt NMOS switches with their body on VREF (isolated p-well), W/L 24/0.15, half-size dummies driven after the switches; hold bench (operating point with HOLD high), row hold_switch_ron at every corner and 0 and 70 C; planted fault shaper_hold_body (the body on VSSA) fails the row | 547 Ohm at ss_cold, 0 C (at most 1000), 66 to 432 Ohm elsewhere; with the body on VSSA 4031 Ohm at ss_cold; the release moves the shaper by about 5 uV. A second switch holds the Sallen-Key stage's middle node, because the tripping photon's tail otherwise rang out through the stage (doc/failures.md) |
| V3 the count-loss limits did not follow from the phase lengths | model/clezta.py: a leakage crossing between stretches starts its stretch before it, so its reset comes at its time (test); the model bench counts 6000-photon fixed-seed trains with the final lengths read from rtl/seq.sv and breaks the loss down by cause | 10 kcps: 4.0 % at tt, 4.7 % at ss_cold, 4.5 % at ff_hot (at most 5), of which about 3 % is blanking, 0.6 to 0.9 % photons in a reset's delay and the rest pile-up; 250 kcps: 19.0 % worst (ff_hot, at most 20). The loss is taken against the photons that the corner's discriminator counts alone; against the nominal threshold ss_cold reads 16 % at 10 kcps, most of it photons under the untrimmed trip (threshold_dispersion_untrimmed) |
