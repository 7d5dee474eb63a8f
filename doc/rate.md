# Count rate: transistors against the model

Two runs check the model's count against the transistors.

## The rate_agreement row (every corner, in the sign-off)

The `rate` bench of signoff/clezta.toml (`python3 -m model.rate`, a command bench on the cells
csa, bias, ota, comp and winref) runs at each corner:

1. The model at the corner, from the model bench's block runs (model/bench.py): the chain from the
   AC runs at 2, 4 and 8 pF; from benches/model_offsets.spice the shaper's baseline against VREF,
   its shift with 100 pA of leakage and the window thresholds about OUT's level after a reset; from
   benches/model_comparators.spice the discriminator's offset and hysteresis, how far past each
   window threshold OUT must go on a slow ramp, and each window comparator's delay for a
   photon-like edge (30 mV in 80 ns); from benches/model_release.spice OUT's level after a reset of
   the sequencer's pulse (360 ns, with HOLD as the sequencer runs it) from 1.5 full-scale steps above and below its baseline, without and with the leakage.
   Nothing of the window is typed in: its trip distances from OUT's baseline are read at each
   corner. The offsets and release decks drive RST as the channel does, through the sequencer's
   output cell (spice/seq_cosim.spice) with 20 fF of wire.
2. The photon train: `model.rate.train()`, `model.clezta.photon_train(400e3, 75e-6, 1, 25, 50)`,
   30 photons of 25 to 50 keV near 400 kcps over 75 us, fixed seed. The bench writes its event
   file and the test capacitor's PWL into the run folder at each run (they are not committed);
   the first line of each names the generator.
3. benches/rate.spice with that PWL: the whole channel, the sequencer's logic co-simulated, 100 pA
   of leakage; `clezta.post.rate_counts` counts its hits and resets.
4. `model.clezta.count` counts the same train with the same leakage, its clock started at the end
   of the deck's power-up reset.

It prints rate.hits_transistors, rate.hits_model, rate.resets_transistors, rate.resets_model and
rate.hit_excess = |hits_model - hits_transistors| - max(2, 5 % of hits_transistors); the row
rate_agreement holds it at most 0.

Single-corner runs (`signoff sim signoff/clezta.toml rate --corner C --samples 0`, schematic of
ota, comp and winref with the extracted csa and bias, commit 2e1543e, the sequencer's routed output
cells), 2026-12-24:

| corner | photons | hits, transistors | hits, model | resets, transistors | resets, model | hit_excess | window high / low (mV) | wall time, CPU time |
|---|---|---|---|---|---|---|---|---|
| tt | 30 | 16 | 16 | 8 | 8 | -2 | 60.48 / 62.49 | 125 s, 126 s |
| ss_cold | 30 | 16 | 16 | 8 | 8 | -2 | 54.66 / 67.72 | 121 s, 122 s |
| ff_hot | 30 | 17 | 16 | 10 | 9 | -1 | 63.48 / 60.27 | 129 s, 130 s |

With the shaper's hold and the phases of rtl/seq.sv (a 360 ns pulse, 100 ns of settling and 430 ns
of blanking), single-corner runs of 2026-12-24 on the same netlists counted more, since each reset
now blanks 0.89 us instead of 2.1 us, and still agreed:

| corner | photons | hits, transistors | hits, model | resets, transistors | resets, model | hit_excess | window high / low (mV) |
|---|---|---|---|---|---|---|---|
| tt | 30 | 20 | 20 | 9 | 9 | -2 | 60.47 / 62.50 |
| ss_cold | 30 | 19 | 19 | 9 | 9 | -2 | 54.64 / 67.75 |
| ff_hot | 30 | 23 | 22 | 10 | 10 | -1 | 63.81 / 59.94 |

The step table below is for the design before the hold.

The bench costs about 2.1 core-minutes a corner, of which the channel transient is 84 to 88 s and
the model's block runs about 37 s. The model bench, which now also runs the offsets, comparator,
release, positions and lin decks, took 90 s (1.5 core-minutes) at tt. Commit 8724593, before the
sequencer's output cells became the routed netlist's, gave the same counts at the three corners.

How the model came to agree (the same train and corners; steps 1, 3 and 4 are bench runs at commits
c568fc7, dc02f90 and 8724593, steps 2 and 5 the model code of that step on the saved runs of steps
1 and 4; the 1 Mcps column from scripts/rate_compare.py's run and the model at tt):

| step | tt hits (resets) | ss_cold | ff_hot | 1 Mcps train at tt (below) |
|---|---|---|---|---|
| transistors | 16 (8) | 16 (8) | 17 (10) | 55 (48) |
| 1. offsets and window from the corner, OUT in steps | 17 (8) | 17 (8) | 18 (9) | |
| 2. OUT collects each charge over 80 ns through the amplifier's poles | 16 (8) | 17 (8) | 17 (9) | |
| 3. and the window comparators' delay for a photon's edge | 16 (8) | 16 (8) | 17 (8) | 52 (51) |
| 4. and RST driven as in the channel, and OUT's release level | 16 (8) | 16 (8) | 16 (9) | 56 (47) |
| (not kept) 5. and the closed reset draining late charge with a time constant | 16 (8) | 17 (8) | 17 (11) | 50 (50) |

- Step 1: the model's window requests came 40 to 90 ns before the transistors'. A photon that
  arrived in the last tens of nanoseconds of a reset kept all its charge in the model and only
  part of it on the transistors, and the next photon filled the window in the model alone.
- Steps 2 and 3 took the requests to within about 20 ns of the transistors'.
- Step 4: the offsets deck drove RST from a 100 Ohm source with 1 ns edges, and OUT came out of
  its release 2.2 mV higher at tt than in the channel, whose RST came from the sequencer's and2_0
  output cell (since then a clkdlybuf4s15_1, the routed netlist's). The window's distances from
  OUT's baseline were 2.1 mV off (58.38 / 64.60 mV at tt against 60.48 / 62.49 mV with the and2_0
  drive), and on the 1 Mcps train the model reset three times too often.
- Step 5 (a reset time constant of 78 to 128 ns read from the release deck's reset; 100 ns for the
  1 Mcps train) kept too much of a charge that arrives late in a reset: one more reset at ff_hot,
  one more hit at ss_cold, and 50 hits against the transistors' 55 on the 1 Mcps train. It is not
  in the model.

What is left (commit 8724593): at ff_hot a photon arrives 90 ns before the end of the reset at
43.01 us. The transistors keep about a third of its charge (OUT is released about 10 mV up), the
model drains it all, and from there the two part: the transistors reset at 59.36 and 64.90 us and count a photon
at 75.23 us that the model's reset at 74.90 us blanks. What this row does not cover: one seed, no
mismatch and no noise (ngspice's transients are silent), one sign of leakage.

## The longer run (outside CI)

Records too long for CI use the model, and one transistor-level count-rate transient, run outside
CI, checks the model's count. `make rate-transistors` runs it:

1. `scripts/rate_events.py` draws the photon train with `model.clezta.photon_train(1e6, 180e-6, 5)`
   (Poisson arrivals at 1 Mcps over 180 us, energies uniform in 20 to 50 keV, as electrons), writes
   it to tests/cases/rate_events.csv (committed) and writes the test capacitor's PWL to
   build/rate/rate_events.spice (model.rate's writers): -17.8 mV per 11.11e3 electrons on the 0.1 pF
   test capacitor, each event ramped over the 80 ns CZT collection time, the train shifted to start
   at 2.3 us, after the power-up reset and its blanking, as in benches/function.spice. It also sets
   the run's length, 1 us past the last photon.
2. benches/rate.spice is the whole channel as in function.spice (supplies, pins, controls, the
   detector with 100 pA of leakage of the sign opposite to the count, the transistor channel with
   the sequencer's logic co-simulated and its boundary cells on VDDD).
3. records/rate.toml carries the sign-off's cells, extracted core and corners (it includes
   signoff/clezta.limits.toml) and the one bench `rate`; it stays out of signoff/, which CI runs.
   `signoff sim records/rate.toml rate --corner tt --samples 0 --out build/records/rate` runs it, and
   `python3 -m clezta.post rate` counts the hits and resets as function() does (rising edges of
   HIT; of RST from 1 us on, after the power-up reset), and checks that TEST stepped by the train's
   total charge.
4. The model bench at tt (`signoff sim signoff/clezta.toml model --corner tt --samples 0 --out
   build/records/model_tt`) leaves model_parameters.json; `scripts/rate_compare.py` counts the same
   train with `model.clezta.count` (the window, offsets and comparator delays that the model bench
   measured at tt, the sequencer's phases, 100 pA into IN) and writes doc/rate.csv and the table
   below. The model's clock starts at the end of the power-up reset pulse, where the deck's OUT
   starts to integrate the leakage.

"Above threshold" is the number of photons whose isolated shaper peak in the model is over the
5 mV threshold (VTHR - VREF).

## Result at tt

<!-- rate: generated by scripts/rate_compare.py (make rate-transistors); do not edit -->

| source | rate | duration | photons | counted alone | hits | resets | hits - transistors | resets - transistors | run |
|---|---|---|---|---|---|---|---|---|---|
| transistors, extracted core | 1 Mcps | 180 us | 193 | 166 | 84 | 54 | +0 | +0 | signoff sim records/rate.toml rate --corner tt --samples 0 at 746d321 with uncommitted changes; 5.2 min wall, 5.1 core-minutes |
| model | 1 Mcps | 180 us | 193 | 166 | 82 | 51 | -2 | -3 | model.clezta.count on the model bench's chain at tt (build/records/model_tt/spec/model/tt/model_parameters.json) at 746d321 with uncommitted changes |

Transistor hits at 2.653, 5.153, 5.493, 9.613, 10.723, 12.193, 12.843, 14.043, 15.713, 17.973, 21.623, 27.663, 29.293, 30.003, 31.983, 36.313, 39.043, 42.503, 44.023, 45.703, 47.023, 49.573, 51.353, 53.923, 55.413, 59.393, 60.973, 63.223, 65.403, 68.453, 70.153, 71.503, 72.773, 76.033, 77.523, 80.783, 82.373, 84.053, 85.983, 88.413, 88.753, 90.533, 90.783, 92.723, 95.263, 97.033, 97.363, 101.423, 101.983, 109.413, 110.123, 112.733, 113.223, 116.213, 116.873, 117.943, 119.903, 122.593, 123.863, 126.623, 129.743, 132.843, 135.253, 136.863, 143.833, 145.343, 146.113, 148.063, 150.693, 154.493, 156.983, 157.513, 159.203, 160.933, 161.983, 162.623, 168.663, 169.573, 171.823, 173.743, 174.443, 177.993, 180.563, 182.333 us; resets at 3.293, 6.143, 11.223, 13.133, 14.653, 18.313, 27.983, 30.313, 36.613, 37.363, 41.283, 44.343, 46.033, 47.683, 51.673, 55.693, 59.933, 63.493, 65.743, 70.433, 71.863, 73.483, 75.033, 77.853, 82.623, 84.393, 89.083, 91.313, 93.383, 97.663, 102.353, 110.443, 113.613, 118.183, 122.933, 124.233, 124.883, 127.123, 130.013, 133.083, 135.573, 144.203, 146.443, 150.993, 154.773, 157.863, 159.833, 162.933, 164.413, 169.903, 170.743, 172.213, 174.823, 181.103 us; power-up reset released at 0.483 us, photons from 2.3 us, the last at 182.152 us, run to 183.23 us. Model blanked for 45.39 us; its clock starts 1.817 us before the first arrival of the train.

<!-- rate: end -->

Run on 2026-12-24 at tt on the extracted core (the other blocks from their schematics, as in the
sign-off's whole-channel benches, the sequencer's routed output cells and the shaper's hold), 5.2
minutes of one core for 183 us; the model from the model bench at tt of the same code (commit
746d321; the uncommitted changes were to the docs).

Of the 193 photons, 166 fire the discriminator on their own (the rows' count-loss reference, with
100 pA into IN), and the transistors count 84 hits with 54 resets: at 1 Mcps the window fills after
every two to four photons, and each reset blanks the discriminator for 0.89 us. The model counts
82 with 51 resets, two hits and three resets fewer. Before the hold, with 2.1 us of blanking a
reset, the same train gave 55 hits and 48 resets on the transistors and 56 and 47 in the model.
The model still leaves out the HIT register's delay, the partial charge that a photon keeps when
it arrives in the last tens of nanoseconds of a reset, and the shaper's own decay while it is held,
so photons near a window crossing or a release can fall on either side of a reset in the two.

A first run of the same seed over 18 us (18 photons), with the sequencer's 66 cells at transistor
level in the channel (commit cc69dee, 40 minutes of one core), gave 9 hits and 4 resets on both
sides, event by event: every transistor HIT came 41 to 67 ns after a model hit and every RST 72 to
97 ns after a model reset. The same 18 us train with the logic co-simulated gave the same 9 hits
and 4 resets.

How firm the agreement was, from the model of that time on the 18 us train: the count was the same
for a symmetric window half-width from 60 to 70 mV and for a threshold from 3.0 to 5.25 mV, but
fell to 8 hits at 5.5 mV and 6 at 6.0 mV, because three of its photons peak at 5.6 to 6.1 mV.
The sign of the leakage matters: with 100 pA of the counting sign the model gave 7 hits and 6
resets.

What these runs do not cover: one corner, one seed, no mismatch and no noise (ngspice's
transients are silent).
