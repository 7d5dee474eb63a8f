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

The full run of 2026-12-24 (`make crossings`, 8.4 wall-minutes and 15.3 core-minutes on 8 cores,
two ngspice processes at a time) on the circuits and benches of commit da7a9ff: charge amplifier
and bias extracted, the other blocks from their schematics, window half width (2/33) VREF, the
co-simulation's boundary cells those of the routed netlist. Every row held at every crossing and
every bench gave its figures. The closest figures to their limits are the window's reset with the
6 mV offset budget, 3.987 full-scale steps at ss_hot (at most 4), and its hold with the budget,
1.043 at ss_passives_low (at least 1). Recovery at ff_passives_high reads 0.52 % against 0.14 % at
the sign-off corners, still within 1 %. The tables below are build/crossings/summary.md of that run,
written by crossings/summary.py (its first pass listed pm and local, which print one line a
temperature, as giving no figures; the summary now reads those lines, and was written again from
the same logs).

| row | limit | unit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | ss_hot | vddp_high | vddp_low |
|---|---|---|---|---|---|---|---|---|---|
| enc | at most 500 | e- rms | 176.926 | 205.512 | 196.88 | 180.556 | 176.926 |  |  |
| rise_time | at most 50 | ns | 27.6847 | 34.4912 | 29.9328 | 29.4545 | 27.6847 |  |  |
| phase_margin | at least 60 | deg | 78.6546 | 76.8056 | 78.1809 | 76.7104 | 78.6546 |  |  |
| nonlinearity | at most 1 | % of full-scale peak | 0.301296 | 0.278538 | 0.640748 | 0.331639 | 0.154539 |  |  |
| recovery | at most 1 | % of full-scale peak | 0.141649 | 0.012381 | 0.0165191 | 0.520396 | 0.0241226 |  |  |
| enc_typical | at most 300 | e- rms | 146.417 | 205.512 | 162.009 | 180.556 | 176.926 |  |  |
| charge_gain_top | at most 1000 | mV/fC | 21.5038 | 29.053 | 28.8775 | 21.6193 | 21.517 |  |  |
| charge_gain_bottom | at least 0 | mV/fC | 21.5038 | 29.053 | 28.8775 | 21.6193 | 21.517 |  |  |
| function_typical | at most 0 |  | 0 | 0 | 0 | 0 | 0 |  |  |
| function | at most 0 |  | 0 | 0 | 0 | 0 | 0 |  |  |
| window_hold | at least 1 | full-scale steps | 1.41646 | 1.16244 | 1.15735 | 1.53904 | 1.3687 |  |  |
| window_reset | at most 4 | full-scale steps | 3.77947 | 3.2393 | 3.2578 | 3.62984 | 3.83187 |  |  |
| reset_phase_margin | at least 45 | deg | 62.1978 | 57.9861 | 59.5345 | 60.2321 | 62.1978 |  |  |
| shaper_ota_phase_margin | at least 60 | deg | 78.272 | 65.7308 | 69.1545 | 77.1673 | 77.1574 |  |  |
| startup | at most 200 | us | 110.5 | 89.6211 | 81.5279 | 121.727 | 113.665 |  |  |
| window_hold_offset | at least 1 | full-scale steps | 1.26204 | 1.04971 | 1.0433 | 1.38651 | 1.21511 |  |  |
| window_reset_offset | at most 4 | full-scale steps | 3.93526 | 3.35436 | 3.37432 | 3.78417 | 3.98701 |  |  |
| loop_single_crossing | at most 1 |  | 1 | 1 | 1 | 1 | 1 |  |  |
| reset_loop_single_crossing | at most 1 |  | 1 | 1 | 1 | 1 | 1 |  |  |
| ota_single_crossing | at most 1 |  | 1 | 1 | 1 | 1 | 1 |  |  |
| recovery_single_reset | at most 0 |  | 0 | 0 | 0 | 0 | 0 |  |  |
| local_loop1_margin | at least 45 | deg | 53.1604 | 55.6349 | 50.649 | 60.1346 | 53.1604 |  |  |
| local_loop2_margin | at least 45 | deg | 60.8989 | 59.3519 | 58.3308 | 61.7592 | 60.8989 |  |  |
| local_loop1_speed | at least 5 | x main-loop crossover | 7.15791 | 8.64814 | 9.02529 | 6.40257 | 7.15791 |  |  |
| local_loop2_speed | at least 5 | x main-loop crossover | 13.2495 | 16.5191 | 17.1685 | 12.3695 | 13.2495 |  |  |
| discriminator_hysteresis | at most 0.5 | mV | 0.258 | 0.259 | 0.318 | 0.227 | 0.307 |  |  |
| discriminator_offset | at least -0.5, at most 0.5 | mV | 0 | 0.0005 | 0 | 0.0045 | 0.0045 |  |  |
| shaper_shape | at least 0.25, at most 0.29 |  | 0.270472 | 0.258809 | 0.262364 | 0.269438 | 0.266175 |  |  |
| psr_vdda | at most 0.1 | full-scale peaks per mV | 0.00225751 | 0.00177716 | 0.001809 | 0.00189801 | 0.00264639 |  |  |
| psr_vddd | at most 0.1 | full-scale peaks per mV | 0.000276665 | 4.9681e-05 | 0.000110657 | 0.000228978 | 0.000381454 |  |  |

Whole-channel benches (at the VDDP corners, their decks with VDDP set apart):

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | ss_hot | vddp_high | vddp_low |
|---|---|---|---|---|---|---|---|
| lin.inl_pct | 0.3013 | 0.27854 | 0.64075 | 0.33164 | 0.15454 | 0.42135 | 0.31472 |
| lin.fs_peak_mv | 10.302 | 13.153 | 13.209 | 10.338 | 10.165 | 13.148 | 10.356 |
| recovery.residual_pct | 0.14165 | 0.012381 | 0.016519 | 0.5204 | 0.024123 | 0.022525 | 0.15656 |
| recovery.extra_resets | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| function.base | 0.99944 | 0.99988 | 0.9995 | 1.0001 | 0.99953 | 0.99988 | 0.99973 |
| function.top | 1.0097 | 1.013 | 1.0127 | 1.0104 | 1.0097 | 1.013 | 1.0101 |
| function.peak_mv | 10.308 | 13.146 | 13.235 | 10.338 | 10.162 | 13.166 | 10.367 |
| function.hits | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| function.resets | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| function.errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| window.hold_fs | 1.4165 | 1.1624 | 1.1574 | 1.539 | 1.3687 | 1.1857 | 1.4207 |
| window.reset_fs | 3.7795 | 3.2393 | 3.2578 | 3.6298 | 3.8319 | 3.206 | 3.7743 |
| window.hold_worst_fs | 1.262 | 1.0497 | 1.0433 | 1.3865 | 1.2151 | 1.0735 | 1.2663 |
| window.reset_worst_fs | 3.9353 | 3.3544 | 3.3743 | 3.7842 | 3.987 | 3.3209 | 3.9301 |

| corner | benches | wall, min | core-minutes |
|---|---|---|---|
| ss_cold | rise pm local startup ota shaper comp enc lin psr function window recovery | 1.3 | 2.4 |
| ff_hot_low | rise pm local startup ota shaper comp enc lin psr function window recovery | 1.4 | 2.6 |
| ss_passives_low | rise pm local startup ota shaper comp enc lin psr function window recovery | 1.5 | 2.7 |
| ff_passives_high | rise pm local startup ota shaper comp enc lin psr function window recovery | 1.5 | 2.9 |
| ss_hot | rise pm local startup ota shaper comp enc lin psr function window recovery | 1.4 | 2.5 |
| vddp_high | lin_split window_split function_split recovery_split | 0.6 | 1.0 |
| vddp_low | lin_split window_split function_split recovery_split | 0.7 | 1.2 |

Missed rows:

- none

Runs that gave no figures or could not be read:

- none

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
