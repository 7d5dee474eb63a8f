# Crossing runs

The corners of the sign-off put process, supply, temperature and the passives at matching ends.
The crossing runs put them against each other, within the specification's ranges, and run every
block's shortest bench and the three whole-channel benches once at each. They are too long for CI
and run outside it with `make crossings`.

| corner | process | VDDA | VDDP | temp | res, cap |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | 1.71 | 0 | high |
| ff_hot_low | ff | 1.71 | 1.71 | 70 | low |
| ss_passives_low | ss | 1.71 | 1.71 | 0 | low |
| ff_passives_high | ff | 1.89 | 1.89 | 70 | high |
| ss_hot | ss | 1.71 | 1.71 | 70 | high |
| vddp_high | ff | 1.71 | 1.89 | 70 | low |
| vddp_low | ss | 1.89 | 1.71 | 0 | high |

VDDD follows VDDA. ss_cold is the sign-off's own slow corner, repeated here so that the summary
holds every slow case side by side.

## How it runs

crossings/crossings.toml includes signoff/clezta.toml, so the rows, benches and cells are the
sign-off's, with the charge amplifier and bias extracted from their drawn cells and the other
blocks from their schematics. It adds the corners above and four split benches. crossings/run.sh
writes the split decks (lin, window, function and recovery with `split = {vddp_split}` on the
supply, which sets VDDP 0.18 V above or below VDDA), then runs one `signoff sim ... --samples 0
-j 2` for each corner into build/crossings/CORNER, two ngspice processes at a time. At the first five
corners it runs every bench below; at vddp_high and vddp_low it runs the four split decks.

| bench | what it adds at a crossing |
|---|---|
| rise, pm, local, enc | the charge amplifier's speed, main and local loop margins and ENC (an estimate from .noise), each at 0 and 70 C |
| startup | the bias and amplifier start-up |
| ota, shaper | the shaper OTA's margin and the shaper's peak over its step |
| comp | the discriminator's offset, hysteresis and delay |
| psr | the shaper's response to steps of VDDP, VDDA and VDDD |
| lin | nonlinearity across the window, the whole channel without the sequencer |
| function | the whole channel with its sequencer: counts, window resets and errors |
| window | the window's hold and reset in full-scale steps, alone and with the 6 mV offset budget |
| recovery | the shaper's residual 2 us after a 3.5 full-scale reset of either sign, and extra resets |

Each corner's log is build/crossings/CORNER.log. build/crossings/summary.md (crossings/summary.py)
gives each row's worst figure at each corner as signoff printed it, the whole-channel benches'
figures, including the split decks', which no row reads, and each corner's run time. A bench
that printed no figures, a row line that can't be read or a missing log makes the run exit 1, and
a missed row is in bold and listed. `make crossings CORNERS="ss_hot" BENCHES="window"` narrows a
run; a bench named at a VDDP corner runs as its split deck.

The window bench's events and approach spans hold the earliest and the latest trip. Each
approach ends 1.8 us after it starts, at 4.4 and 8.4 us, and a trip after that fails the post
step. The reset pulse ends about 1.03 us after the trip (430 ns to the pulse and 600 ns of pulse,
both counted in clock periods), and the baseline is read over the 0.4 us after it. A trip at the end
of the low side's approach is therefore read by about 9.83 us, inside the 9.9 us transient, and
one at the end of the high side's by 5.83 us, before the low side's event at 6.2 us.

## Figures

The figures of the current design come from the full run, in build/crossings/summary.md, and
are copied here from it with the run's commit and date.

Runs of 2026-12-24 on the benches and circuits of commit 0a57623 (charge amplifier and bias
extracted, window half width (2/33) VREF), made to check the window deck at its two latest-tripping
crossings and the function bench at one crossing:

| figure | ss_hot | ff_passives_high |
|---|---|---|
| window hold / reset, full-scale steps | 1.369 / 3.831 | 1.535 / 3.636 |
| with 6 mV of offset in the worst direction | 1.215 / 3.987 | 1.382 / 3.790 |
| latest trip, and the end of its reset, us | 7.843, 8.873 (low side) | 7.572, 8.602 (low side) |
| function errors (hits, resets) | not run | 0 (2, 2) |

At ss_hot the window's reset with the offset budget reads 3.987 full-scale steps against at most
4, the closest of these figures to its limit.

## Earlier run

The first crossing run was made on 2026-12-23 on the tree of commit d8bafb7, before the damped
trapezoid integration setting, the redrawn Cf and the window half width of (2/33) VREF. It ran
the block benches at the first five corners and the lin and window decks at the two VDDP corners,
and every row held except one. The window's reset with the offset budget read 4.04 full-scale
steps at vddp_low against at most 4, because the drawn cell's wiring added about 1.2 fF to Cf.
With Cf drawn smaller and the damped trapezoid it read 3.98 (`signoff sim crossings/crossings.toml
window_split --corner vddp_low`). At ff_passives_high the lin bench first read 1.61 %, because its
first event came 1 us after the release, while the amplifier's release pedestal still moved the
shaper by about 0.5 mV. The sequencer blanks the first 1.5 us after every reset, so no counted
photon comes that early, and the bench's events start 2 us after the release. Function and
recovery were not part of that run. The window deck of that time, run later at ss_hot and
ff_passives_high, failed its post step ("too late to judge") with trips at 6.217 and 2.485 us whose
resets ended after the deck's read. The window bench now stops the approach while BUSY is high and
its events and spans are those above, and the runs above read it at both corners.
