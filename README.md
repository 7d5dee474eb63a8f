# Clezta

Clezta is a photon-counting readout channel for a CZT strip detector in a small-animal X-ray CT
scanner, built in SKY130 at 1.8 V. A charge-sensitive preamplifier with a switched reset feeds a
CR-RC^2 shaper (tau = 100 ns) and a discriminator, and a window comparator on the preamplifier
output asks a SystemVerilog reset sequencer for a reset before the preamplifier leaves its linear
range. While the preamplifier resets, the shaper's input is held at its reference (HOLD), so
neither the reset step nor the release reaches the discriminator, and a reset costs 0.89 us of
dead time. The preamplifier is the improved cascode of Thompson's thesis (section 3.4.2) ported to
1.8 V, with two local feedback loops around its cascode and a PMOS reset switch in place of the
feedback resistor. doc/porting.md gives each change and its reason.

```
 detector (bench)                                      +--> window: winref + 2 comp --> WHI, WLO --+
 3.9 pF + 0.1 pF test cap,   IN   +-----------+  OUT   |                                           |
 100 pA leakage  ----------->-----+    csa    +--------+--> shaper: CR + Sallen-Key (ota) --> SH   |
                                  | Cf 40 fF  |              hold switches ^ HOLD          |       |
                                  +-----+-----+                            |  VTHR --> comp (discr.)|
                                        ^ RST                              |               | DISC  |
 IREF --> bias --> VBN (filtered), VBNU |                                  |               v       v
 VREF --> shaper baseline               +---------------------------------+-- seq (rtl/seq.sv) <--+
 CLK 100 MHz, RST_N, POL -------------------------------------> seq (hd cells on VDDD) --> HIT, BUSY

 supplies: VDDP the csa's input stage and the window's replica; VDDA the other analog parts;
           VDDD the sequencer and the comparator outputs
```

## Blocks

| block | file | ports |
|---|---|---|
| charge amplifier | spice/csa.spice | IN OUT FB RST VBN VDDP VDDA VSSA |
| bias | spice/bias.spice | IREF VBN VBNU VDDA VSSA |
| shaper OTA | spice/ota.spice | INP INN OUT VBN VDDA VSSA |
| shaper | spice/shaper.spice | IN OUT FBK VREF VBNU HOLD VDDA VSSA |
| comparator | spice/comp.spice | INP INN OUT VBN VDDA VDDD VSSA VSSD |
| window reference | spice/winref.spice | VTHH VTHL VREF VBNU VDDP VDDA VSSA |
| window | spice/window.spice | IN WHI WLO VREF VBNU VDDP VDDA VDDD VSSA VSSD |
| channel | spice/channel.spice | IN IREF VREF VTHR CLK RST_N POL HIT BUSY VDDP VDDA VSSA VDDD VSSD |
| reset sequencer | rtl/seq.sv | clk rst_n whi wlo disc pol, rst hold hit busy |

The sequencer is synthesised by Yosys to the kit's sky130_fd_sc_hd cells (build/seq.spice, their
transistor netlists on VDDD). The whole-channel benches (function, window, recovery) run its logic,
rtl/seq.sv, as a Verilator model in ngspice's d_cosim (spice/seq_cosim.spice), with real hd cells
at the boundary (spice/seq_cosim.spice names them). The 100 MHz clock is made inside the logic. The
co-simulated logic draws no current, so the supply current comes from the idle bench: the whole
channel with the synthesised sequencer on transistors (build/seq.spice), its clock running and no
event, so that the cells' current and their clock kick on the analog parts are both in it.

## Pins

| pin | use |
|---|---|
| IN | detector strip (DC-coupled; leakage of either sign up to 100 pA) |
| IREF | 10 uA reference current into the chip |
| VREF | shaper baseline, 1.0 V, bypassed on the board |
| VTHR | discriminator threshold, set above VREF for the counting sign |
| CLK | 100 MHz sequencer clock |
| RST_N | active-low reset: holds the preamplifier in reset, the shaper held and the count blanked; after its release the sequencer runs one full reset, settling and blanking |
| POL | counting sign: high counts rising shaper crossings of VTHR (electron charge) |
| HIT | one clock high for each counted photon |
| BUSY | high during the reset delay, the reset pulse, the settling and the blanking |
| (HOLD) | not a pin: the sequencer's output to the shaper's hold switches, high during the reset pulse and the settling |
| VDDP | supply of the input stage (input device, local loops, follower bias, window replica), 1.71 to 1.89 V; bypass it together with the detector's return, because the shaper sees about 30 mV per mV of VDDP ripple |
| VDDA, VSSA | analog supply, 1.71 to 1.89 V |
| VDDD, VSSD | logic supply for the sequencer and the comparator outputs |

A window comparator watches the preamplifier output. When the output leaves the window ((2/33) VREF
= 60.6 mV, about 1.35 full-scale steps either side of the baseline at typical), the sequencer waits
400 ns so that the photon that crossed the edge is still counted. It then closes the reset switch
and the shaper's hold switches (RST and HOLD) for 360 ns, keeps HOLD alone for 100 ns while the
preamplifier settles, and blanks the discriminator for 430 ns more, from the first clock of the
reset pulse to 0.89 us after it. A request present during the settling or the blanking starts the
next reset at once, for as long as it stays; one during the reset pulse is ignored. rtl/seq.sv
gives the reason for each length.

## Benches

Every bench is a plain ngspice deck in benches/ that prints its figures as `name = value`; a few
have a Python post-processing step in clezta/post.py (tested in tests/).

| bench | circuit | prints |
|---|---|---|
| enc | csa, bias, shaper and its loads; .noise and a short transient | enc_e (an estimate from .noise), vdda_to_sh_db |
| psr | csa, bias, loads; 1 mV steps of the VDDP, VDDA and VDDD sources, then a full-scale event | shaper response per mV and in full-scale peaks for each supply |
| rise | csa, bias, loads on OUT; 1 ns charge step | rise_ns, gain_mv_fc |
| pm | csa, bias, loads; Tian's method at FB/OUT | pm_deg, pm_reset_deg, crossings (margins folded into (-180, 180]) |
| local | csa, bias, loads; currents injected at the local loops' nodes | loop1/loop2 margin and crossover estimates |
| ota | shaper with the discriminator; Tian's method at FBK/OUT | pm_deg, crossings |
| shaper | shaper with the discriminator | peak_mv, peaking_ns, ratio, offset_mv |
| hold | shaper with the discriminator; operating point with HOLD high, then a 4 full-scale move of its input while held, the release and a full-scale step | ron_ohm (the larger hold switch's resistance), held_fs, release_peak_uv |
| comp | discriminator | offset_mv, hysteresis_mv, delay_ns |
| startup | bias, csa and loads, supply ramp, switch closed | settle_us |
| lin | csa, bias, loads, switch opened after a reset; two more resets with RST and HOLD as the sequencer runs them, each followed by a full-scale event as blanking ends, with 100 pA into and out of IN | inl_pct over all fourteen events |
| function | whole channel with the sequencer, 8 us | errors, hits, resets, peak_mv, and a summary in words |
| idle | whole channel with the synthesised sequencer on transistors, clock running, no event, 3 us | idd_ma (VDDP, VDDA, VDDD and IREF over 2.5 to 3.0 us), each pin's current |
| window | whole channel, both thresholds in one 9.9 us run; a full-scale event, then a small current walks OUT to the threshold (switched off by BUSY, so OUT stays flat through the reset) | hold_fs, reset_fs, hold_worst_fs, reset_worst_fs |
| recovery | whole channel, 3.5 full-scale resets of both signs, each with 100 pA into and out of IN | residual_pct (2 us after the pulse), blank_end_pct (from the end of blanking on), dead_time_us (RST's rise to BUSY's fall), extra_resets |
| model | command bench (model/bench.py): csa, bias, shaper and loads in AC and .noise at 2, 4 and 8 pF, with the device noise, a VDDP AC run and the charge gain across the window at 4 pF; the window's trip distances, the shaper's baseline against VREF with and without leakage, the discriminator's offset and hysteresis, the window comparators' delay and OUT's release level after a reset (benches/model_offsets, model_comparators, model_release, model_positions); then the chain's full-scale transient; then the model's count of fixed-seed trains of 6000 photons of 25 to 50 keV at 250 and 10 kcps with 100 pA of either sign | peak_err_pct against the chain, peaking_ns, gain, enc_e, each block's noise share, count_loss_250k_pct and count_loss_10k_pct with their causes |
| rate | command bench (model/rate.py): a fixed-seed train of 30 photons of 25 to 50 keV at 400 kcps over 75 us with 100 pA of leakage through the whole channel (benches/rate.spice, logic co-simulated) and through the model at the same corner | hits and resets of each, hit_excess |
| logic | Icarus bench of rtl/seq.sv | failures |
| flow | OpenROAD flow of the sequencer, sky130hd, then the logic bench on its routed netlist (6_final.v) with the kit's cell models, and a check that spice/seq_cosim.spice has the routed port cells | slack_slow_ns, slack_fast_ns, violations, gates_failures |

The detector is a bench model (benches/detector.spice): 3.9 pF and a 0.1 pF test capacitor driven
with real edges, 100 pA of leakage with its shot noise in .noise, and charge ramped over the 80 ns
CZT collection time. Noise figures are estimates from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient runs.

## Model

model/clezta.py is the channel's model in numpy and scipy. Its charge amplifier is Cf with a finite
loop gain and the closed loop's two poles, its shaper a rational transfer fitted to the shaper's AC
response, and its event simulation counts a photon train against the threshold with pile-up and the
sequencer's reset delay, pulse, settling and blanking, whose lengths it reads from rtl/seq.sv. While
HOLD is high the shaper sees none of OUT's moves and sits at its baseline; after HOLD opens the
leakage's level returns through the shaper's poles. Its count loss is given against the photons
that the corner's discriminator counts alone, so that it measures the loss to the rate; the loss
against the nominal threshold, which the untrimmed threshold's offset adds to at ss_cold, is
printed beside it. The model bench takes every parameter from block runs
at the corner it runs at (the drawn core extracted) and prints the model's full-scale peak against
the transistor chain's, the model_agreement row. The model's ENC is the .noise output over its peak
per electron, with each block's share of the noise power. The datasheet's curves and the records
in doc/records/ come from it.

## Results

<!-- results: generated by scripts/readme_results.py from the sign-off run's spec/table.md; do not edit -->

From the run bash .ci/run on a fresh clone of commit 70a39c2 in /work/ciK, beside the locked files, with an empty HOME, 2026-12-24, ending SIGNOFF OPEN (every fault caught, 43 of 44 rows met, recovery_blank_end missed at ss_cold and listed in signoff/pending; the core's sign-off SIGNOFF PASS; the lock check passed). The Netlist column says what each row simulated: 'extracted core' is the charge amplifier and bias extracted from their drawn layout (capacitance only) with the other blocks from their schematics and estimated wire loads between them; 'logic co-simulated' runs the sequencer's RTL in ngspice's d_cosim with transistor cells at its boundary; 'synthesised sequencer on transistors' runs its Yosys netlist of hd cells on VDDD; 'schematic' has no drawn block in it. The status column is signoff's own words, which say 'on the schematic' wherever any block of a deck is undrawn. The model rows compare or use the Python model, whose parameters come from block runs at the same corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| enc | at most 500 | 203.96 | e- rms | ff_hot temp=70 | 146.34 | 203.96 | met on the schematic | extracted core |
| rise_time | at most 50 | 32.54 | ns | ff_hot temp=70 | 22.789 | 32.54 | met on the schematic | extracted core |
| phase_margin | at least 60 | 76.263 | deg | ff_hot temp=70 | 76.263 | 78.802 | met on the schematic | extracted core |
| nonlinearity | at most 1 | 0.30271 | % of full-scale peak | ss_cold | 0.11873 | 0.30271 | met on the schematic | extracted core |
| recovery | at most 1 | 0.084269 | % of full-scale peak | ss_cold | 0.046183 | 0.084269 | met on the schematic | extracted core, logic co-simulated |
| supply_current | at most 1.1 | 0.75188 | mA | tt | 0.75188 | 0.75188 | met on the schematic | extracted core, synthesised sequencer on transistors |
| model_agreement | at most 5 | 0.343 | % | ff_hot | 0.194 | 0.343 | met on the schematic | model, from block runs on the extracted core |
| enc_typical | at most 300 | 165.76 | e- rms | tt | 165.76 | 165.76 | met on the schematic (stretch) | extracted core |
| charge_gain_top | at most 1000 | 29.094 | mV/fC | ff_hot | 21.504 | 29.094 | met on the schematic (stretch) | extracted core |
| charge_gain_bottom | at least 0 | 21.504 | mV/fC | ss_cold | 21.504 | 29.094 | met on the schematic (stretch) | extracted core |
| function_typical | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted core, logic co-simulated |
| function | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted core, logic co-simulated |
| function_mismatch | at most 0 | 0 |  | tt sample 1 | 0 | 0 | met on the schematic | extracted core, logic co-simulated |
| window_hold | at least 1 | 1.1475 | full-scale steps | ff_hot | 1.1475 | 1.4042 | met on the schematic | extracted core, logic co-simulated |
| window_reset | at most 4 | 3.6922 | full-scale steps | ss_cold | 3.2324 | 3.6922 | met on the schematic | extracted core, logic co-simulated |
| window_hold_mismatch | at least 1 | 1.2819 | full-scale steps | tt sample 4 | 1.2819 | 1.3653 | met on the schematic | extracted core, logic co-simulated |
| window_reset_mismatch | at most 4 | 3.4496 | full-scale steps | tt sample 4 | 3.3665 | 3.4496 | met on the schematic | extracted core, logic co-simulated |
| reset_phase_margin | at least 45 | 57.462 | deg | ff_hot temp=70 | 57.462 | 62.69 | met on the schematic | extracted core |
| shaper_ota_phase_margin | at least 60 | 66.36 | deg | ff_hot | 66.36 | 78.166 | met on the schematic | schematic |
| startup | at most 200 | 110.33 | us | ss_cold | 89.684 | 110.33 | met on the schematic | extracted core |
| logic_bench | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| logic_slack_slow | at least 0 | 0.5117 | ns | tt | 0.5117 | 0.5117 | met | routed gates |
| logic_slack_fast | at least 0 | 0.1473 | ns | tt | 0.1473 | 0.1473 | met | routed gates |
| logic_routing | at most 0 | 0 |  | tt | 0 | 0 | met | routed gates |
| window_hold_offset | at least 1 | 1.0325 | full-scale steps | ff_hot | 1.0325 | 1.2497 | met on the schematic | extracted core, logic co-simulated |
| window_reset_offset | at most 4 | 3.848 | full-scale steps | ss_cold | 3.3448 | 3.848 | met on the schematic | extracted core, logic co-simulated |
| loop_single_crossing | at most 1 | 1 |  | tt temp=0 | 1 | 1 | met on the schematic | extracted core |
| reset_loop_single_crossing | at most 1 | 1 |  | tt temp=0 | 1 | 1 | met on the schematic | extracted core |
| ota_single_crossing | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic | schematic |
| recovery_single_reset | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | extracted core, logic co-simulated |
| local_loop1_margin | at least 45 | 53.295 | deg | ss_cold temp=70 | 53.295 | 68.31 | met on the schematic | extracted core |
| local_loop2_margin | at least 45 | 59.266 | deg | ff_hot temp=0 | 59.266 | 63.316 | met on the schematic | extracted core |
| local_loop1_speed | at least 5 | 7.1346 | x main-loop crossover | ss_cold temp=0 | 7.1346 | 8.297 | met on the schematic | extracted core |
| local_loop2_speed | at least 5 | 13.239 | x main-loop crossover | ss_cold temp=0 | 13.239 | 16.683 | met on the schematic | extracted core |
| shaper_peaking | at most 350 | 259.2 | ns | ss_cold | 181.9 | 259.2 | met on the schematic | model, from block runs on the extracted core |
| logic_gates | at most 0 | 0 |  | tt | 0 | 0 | met | routed gates |
| discriminator_hysteresis | at most 0.5 | 0.272 | mV | tt | 0.258 | 0.272 | met on the schematic | schematic |
| discriminator_offset | at least -0.5, at most 0.5 | 0.002 | mV | tt | 0 | 0.002 | met on the schematic | schematic |
| shaper_shape | at least 0.25, at most 0.29 | 0.25928 |  | ff_hot | 0.25928 | 0.26915 | met on the schematic | schematic |
| psr_vdda | at most 0.1 | 0.0023999 | full-scale peaks per mV | ss_cold | 0.0015658 | 0.0023999 | met on the schematic | extracted core |
| psr_vddd | at most 0.1 | 0.00027744 | full-scale peaks per mV | ss_cold | 4.1329e-05 | 0.00027744 | met on the schematic | extracted core |
| hold_switch_ron | at most 1000 | 547.24 | Ohm | ss_cold temp=0 | 66.361 | 547.24 | met on the schematic | schematic |
| dead_time | at most 1 | 0.89006 | us | tt | 0.89 | 0.89006 | met on the schematic | extracted core, logic co-simulated |
| recovery_blank_end | at most 1 | 1.1903 | % of full-scale peak | ss_cold | 0.65725 | 1.1903 | missed on the schematic | extracted core, logic co-simulated |
| count_loss_250k | at most 20 | 18.989 | % of photons | ff_hot | 18.513 | 18.989 | met on the schematic | model, from block runs on the extracted core |
| count_loss_10k | at most 5 | 4.706 | % of photons | ss_cold | 4.046 | 4.706 | met on the schematic | model, from block runs on the extracted core |
| rate_agreement | at most 0 | -1 | hits | ff_hot | -2 | -1 | met on the schematic | extracted core, logic co-simulated, and the model from block runs |

The charge gain spreads 35 % over the corners (21.5 to 29.1 mV/fC), against the 5 % stretch aim, which is not met; the rows charge_gain_top and charge_gain_bottom carry the two ends with placeholder limits, so their status says nothing of the spread.

<!-- results: end -->

## Run times

The fresh-clone CI run of the results above (`bash .ci/run`, 8 cores, empty HOME, 2026-12-24)
took 24 min 27 s of wall time and 93.8 core-minutes, within the aims of 30 minutes and 150
core-minutes. The same circuits and benches took 10 min 14 s and 36.0 core-minutes earlier that
day (d0723e9): the machine ran slower per core, and the function bench at tt alone took 51 s on
it against 13.7 s before. The times below are from the earlier, faster runs. The whole-channel
benches run the sequencer's logic co-simulated, so function and
window take about 15 to 30 s a run and recovery, with four transients for the two signs of event
and of leakage, about 50 s a corner; the flow (with the logic bench on its routed netlist) takes
about 1.5 minutes, the rate bench about 2 minutes a corner (its channel transient and the model's
block runs) and the model bench about 2 minutes a corner, 10 to 30 s of it the count of its
6000-photon trains. The supply current comes from the idle bench, the only deck with the
synthesised sequencer on transistors, about 3.5 minutes at tt alone. The run before the hold
(93e2682) took 9 min 2 s and 35.1 core-minutes. doc/ci.md has the measurements.

## Setting up

You need the tools of this machine's kind on PATH: ngspice, Yosys with read_slang, Icarus Verilog,
Verilator (for ngspice's vlnggen),
the OpenROAD flow scripts in $FLOW_HOME, the SKY130 kit in $PDK_ROOT, and `signoff`, the project's
sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. Two commands set
everything up and run it:

- `make` builds the sequencer netlist and runs the whole channel (function bench) at the typical
  corner alone, with no mismatch samples, and prints its first peak and its counts in plain words:
  about 14 s after a build of about 30 s (8-core machine, 2026-12-24).
- `make test` runs the unit tests, the drawn core's sign-off and the channel's, then prints
  signoff/pending, the list of what is not met yet.

The drawn core (signoff/core.toml) passes its DRC, LVS and rows, and the channel's benches
simulate its extracted netlist. In the CI run of the results above the core's sign-off ends
SIGNOFF PASS and the channel's SIGNOFF OPEN: every fault is caught and every row is met but
recovery_blank_end at ss_cold (1.19 % against at most 1 %), which signoff/pending lists with its
three recorded attempts. signoff/pending, printed at the end of every `make test`, also holds
flow_rc_corners, a limit of the stock flow (the slow and fast timing corners use nominal extracted
parasitics), and threshold_dispersion_untrimmed, the untrimmed threshold spread of `make
dispersion` against the 2 mV offset budget. `signoff run signoff/clezta.toml --release` was last
run in the project tree with the circuits and benches of 9544cdf (2026-12-23), before the hold,
where it ended "SIGNOFF PASS clezta: 3 passed"; it was not run on this tree, and no release is cut
while a row stays in signoff/pending.

Records too long for CI, and the datasheet:

- `make records` runs the model bench at each corner and writes the model's records to
  doc/records/: the linearity across the window, ENC against strip capacitance, the output noise
  spectrum and the count loss against rate, with the sequencer's phases read from rtl/seq.sv.
- `make rate-transistors` runs one whole-channel count-rate transient on transistors and compares
  its counts with the model's (doc/rate.md).
- `make crossings` runs every short bench and the whole-channel benches (function, window,
  recovery) at the crossing corners (doc/crossings.md).
- `make dispersion` runs 30 fixed-seed mismatch samples at tt of the discriminator's input offset
  and the shaper's baseline against VREF, and writes doc/records/threshold_dispersion.csv and the
  datasheet's threshold dispersion section.
- `python scripts/datasheet.py --run "..."` makes the datasheet's tables and plots from a sign-off
  run and the records. The datasheet is doc/datasheet.md.
