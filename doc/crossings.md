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

The full run of 2026-12-24 (`make crossings`, 10.6 wall-minutes and 19.3 core-minutes on 8 cores,
two ngspice processes at a time) on the circuits and benches of commit cf81cc5, with the shaper's hold
switches and the sequencer's reset of 360 ns, settling of 100 ns and blanking of 430 ns: charge
amplifier and bias extracted, the other blocks from their schematics. Every row held at every
crossing but one: the shaper's residual at the end of blanking (recovery_blank_end, at most 1 %)
reads 1.19 % at ss_cold, 1.62 % at ss_hot and 2.80 % at ff_passives_high, where the passives are
slow and the reset's own settling after the switch opens is the larger part of it. It is listed in
signoff/pending. A photon that arrives as blanking ends still peaks within 0.4 % of the lin bench's
line at every crossing (nonlinearity at most 0.65 %, at ss_passives_low as before). The window's
reset with the offset budget is 3.891 at ss_hot (3.987 before the shorter reset pulse), and its hold
with the budget 1.060 at ss_passives_low. The dead time is 0.89 us everywhere. The tables below are
build/crossings/summary.md of that run, written by crossings/summary.py (which now also reads the
run time of a corner whose `signoff sim` exited 1 on the missed row).

| row | limit | unit | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | ss_hot | vddp_high | vddp_low |
|---|---|---|---|---|---|---|---|---|---|
| enc | at most 500 | e- rms | 176.803 | 205.145 | 196.542 | 180.314 | 176.803 |  |  |
| rise_time | at most 50 | ns | 27.5604 | 34.3915 | 29.8215 | 29.3296 | 27.5604 |  |  |
| phase_margin | at least 60 | deg | 78.4857 | 76.7161 | 78.0619 | 76.5653 | 78.4857 |  |  |
| nonlinearity | at most 1 | % of full-scale peak | 0.302708 | 0.285776 | 0.646445 | 0.355781 | 0.322631 |  |  |
| recovery | at most 1 | % of full-scale peak | 0.0842693 | 0.0679381 | 0.1072 | 0.0965177 | 0.0718195 |  |  |
| enc_typical | at most 300 | e- rms | 146.337 | 205.145 | 161.741 | 180.314 | 176.803 |  |  |
| charge_gain_top | at most 1000 | mV/fC | 21.5038 | 29.0528 | 28.8775 | 21.6191 | 21.517 |  |  |
| charge_gain_bottom | at least 0 | mV/fC | 21.5038 | 29.0528 | 28.8775 | 21.6191 | 21.517 |  |  |
| function_typical | at most 0 |  | 0 | 0 | 0 | 0 | 0 |  |  |
| function | at most 0 |  | 0 | 0 | 0 | 0 | 0 |  |  |
| window_hold | at least 1 | full-scale steps | 1.40416 | 1.1792 | 1.17426 | 1.51341 | 1.35815 |  |  |
| window_reset | at most 4 | full-scale steps | 3.69222 | 3.21117 | 3.23187 | 3.53301 | 3.73567 |  |  |
| reset_phase_margin | at least 45 | deg | 61.9612 | 57.8311 | 59.3336 | 60.0294 | 61.9612 |  |  |
| shaper_ota_phase_margin | at least 60 | deg | 78.1665 | 65.7025 | 69.0937 | 77.0698 | 77.0526 |  |  |
| startup | at most 200 | us | 110.332 | 89.5771 | 81.5521 | 121.669 | 113.64 |  |  |
| window_hold_offset | at least 1 | full-scale steps | 1.24971 | 1.06645 | 1.06019 | 1.36086 | 1.20454 |  |  |
| window_reset_offset | at most 4 | full-scale steps | 3.84801 | 3.32624 | 3.34838 | 3.68738 | 3.89085 |  |  |
| loop_single_crossing | at most 1 |  | 1 | 1 | 1 | 1 | 1 |  |  |
| reset_loop_single_crossing | at most 1 |  | 1 | 1 | 1 | 1 | 1 |  |  |
| ota_single_crossing | at most 1 |  | 1 | 1 | 1 | 1 | 1 |  |  |
| recovery_single_reset | at most 0 |  | 0 | 0 | 0 | 0 | 0 |  |  |
| local_loop1_margin | at least 45 | deg | 53.2948 | 55.7512 | 50.7756 | 60.2602 | 53.2948 |  |  |
| local_loop2_margin | at least 45 | deg | 60.866 | 59.32 | 58.2987 | 61.7198 | 60.866 |  |  |
| local_loop1_speed | at least 5 | x main-loop crossover | 7.1346 | 8.61916 | 8.99568 | 6.38241 | 7.1346 |  |  |
| local_loop2_speed | at least 5 | x main-loop crossover | 13.2394 | 16.5022 | 17.1482 | 12.3634 | 13.2394 |  |  |
| discriminator_hysteresis | at most 0.5 | mV | 0.258 | 0.259 | 0.318 | 0.227 | 0.307 |  |  |
| discriminator_offset | at least -0.5, at most 0.5 | mV | 0 | 0.0005 | 0 | 0.0045 | 0.0045 |  |  |
| shaper_shape | at least 0.25, at most 0.29 |  | 0.269146 | 0.257371 | 0.261173 | 0.26827 | 0.264939 |  |  |
| psr_vdda | at most 0.1 | full-scale peaks per mV | 0.0023999 | 0.00190537 | 0.00193736 | 0.00206631 | 0.00277382 |  |  |
| psr_vddd | at most 0.1 | full-scale peaks per mV | 0.000277442 | 4.88271e-05 | 0.000111556 | 0.00022322 | 0.000382986 |  |  |
| hold_switch_ron | at most 1000 | Ohm | 547.238 | 201.121 | 547.239 | 82.1754 | 547.238 |  |  |
| dead_time | at most 1 | us | 0.889998 | 0.890042 | 0.889998 | 0.890043 | 0.890094 |  |  |
| recovery_blank_end | at most 1 | % of full-scale peak | **1.19028 missed** | 0.320883 | 0.419158 | **2.80247 missed** | **1.61789 missed** |  |  |

Whole-channel benches (at the VDDP corners, their decks with VDDP set apart):

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | ss_hot | vddp_high | vddp_low |
|---|---|---|---|---|---|---|---|
| lin.inl_pct | 0.30271 | 0.28578 | 0.64645 | 0.35578 | 0.32263 | 0.57236 | 0.31654 |
| lin.fs_peak_mv | 10.255 | 13.088 | 13.141 | 10.296 | 10.119 | 13.098 | 10.307 |
| recovery.residual_pct | 0.084269 | 0.067938 | 0.1072 | 0.096518 | 0.071819 | 0.070054 | 0.095147 |
| recovery.blank_end_pct | 1.1903 | 0.32088 | 0.41916 | 2.8025 | 1.6179 | 0.34009 | 1.7997 |
| recovery.dead_time_us | 0.89 | 0.89004 | 0.89 | 0.89004 | 0.89009 | 0.89004 | 0.89004 |
| recovery.extra_resets | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| function.base | 0.99944 | 0.99988 | 0.9995 | 1.0001 | 0.99953 | 0.99988 | 0.99973 |
| function.top | 1.0097 | 1.013 | 1.0127 | 1.0104 | 1.0096 | 1.013 | 1.01 |
| function.peak_mv | 10.262 | 13.085 | 13.165 | 10.295 | 10.116 | 13.103 | 10.317 |
| function.hits | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| function.resets | 2 | 2 | 2 | 2 | 2 | 2 | 2 |
| function.errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| window.hold_fs | 1.4042 | 1.1792 | 1.1743 | 1.5134 | 1.3581 | 1.1762 | 1.4089 |
| window.reset_fs | 3.6922 | 3.2112 | 3.2319 | 3.533 | 3.7357 | 3.2095 | 3.6858 |
| window.hold_worst_fs | 1.2497 | 1.0664 | 1.0602 | 1.3609 | 1.2045 | 1.0612 | 1.2544 |
| window.reset_worst_fs | 3.848 | 3.3262 | 3.3484 | 3.6874 | 3.8908 | 3.3217 | 3.8416 |

| corner | benches | wall, min | core-minutes |
|---|---|---|---|
| ss_cold | rise pm local startup ota shaper hold comp enc lin psr function window recovery | 1.7 | 3.2 |
| ff_hot_low | rise pm local startup ota shaper hold comp enc lin psr function window recovery | 1.6 | 3.1 |
| ss_passives_low | rise pm local startup ota shaper hold comp enc lin psr function window recovery | 1.7 | 3.2 |
| ff_passives_high | rise pm local startup ota shaper hold comp enc lin psr function window recovery | 1.7 | 3.2 |
| ss_hot | rise pm local startup ota shaper hold comp enc lin psr function window recovery | 1.7 | 3.2 |
| vddp_high | lin_split window_split function_split recovery_split | 1.0 | 1.5 |
| vddp_low | lin_split window_split function_split recovery_split | 1.0 | 1.6 |

Missed rows:

- ss_cold: recovery_blank_end
- ff_passives_high: recovery_blank_end
- ss_hot: recovery_blank_end

Runs that gave no figures or could not be read:

- none

## Earlier runs

The run of 2026-12-24 on commit da7a9ff, before the hold, with a 600 ns reset pulse and 1.5 us of
blanking, held every row at every crossing. Its closest figures were the window's reset with the
offset budget, 3.987 at ss_hot, its hold with the budget, 1.043 at ss_passives_low, and recovery at
ff_passives_high, 0.52 % (at most 1).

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
