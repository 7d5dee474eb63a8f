# CI time

CI runs `make test`: the sequencer netlist, its Verilator model for the whole-channel decks and the
drawn core's GDS are built from source, the unit
tests run, then `signoff run signoff/core.toml` (DRC, LVS, extraction and the core rows of the
drawn csa and bias) and `signoff run signoff/clezta.toml` (every bench at every corner with the
mismatch samples and the planted faults, on the extracted csa and bias). .ci/run prints its wall
time and the CPU time of everything it waited for.

## Measured on this machine (8 cores), 2026-12-23

| run | what was measured | result |
|---|---|---|
| first landing, fresh-clone CI | whole CI | 29 min 54 s wall, about 190 core-minutes |
| function at tt, 8 us, one run, ungated sequencer | CPU time | 1301 s (21.7 min), 53 184 time points |
| the same with the idle counter and phase clock-gated by sky130_fd_sc_hd__dlclkp_1 | CPU time | 1464 s (24.4 min), 56 129 time points |
| window deck, first 1.2 us, 1 ns clock edges against 0.2 ns | CPU time | 249 s against 269 s (-7 %) |
| the same with gear integration | CPU time | 329 s (+22 %) |
| function, window (7.6 us, one transient) and recovery at tt on the extracted core, four runs at once | wall time each | 1590 s, 1566 s, 1915 s |
| CI run of the previous submission (8ea0506), before the damped trapezoid | whole CI | 5527 s (92 min), failed on two rows and a fault patch |
| fresh-clone CI of b85f4e2 (damped trapezoid, 2 ns steps, Cf redrawn), empty HOME | whole CI | 42 min 23 s wall, 281.7 core-minutes; SIGNOFF PASS core, SIGNOFF OPEN clezta |
| fresh-clone CI of dd5e906 (the same decks, the integration setting in one included file), empty HOME | whole CI | 50 min 12 s wall, 343.6 core-minutes; the same table of results |
| function at tt, transistor sequencer (8b11bb9) against the logic in d_cosim, `signoff sim --samples 0`, at most two runs of ours at once | wall / CPU, time points | 934 s / 936 s, 48 166 points, against 20 s / 20 s, 5 336 points |
| function at tt, logic in d_cosim with the 66 cells clocked beside it from 0 to 2.3 us for their supply current (a9c8669) | wall time | about 10 min; idd_ma 0.75784 against 0.75794 with the transistor sequencer |
| fresh-clone CI of a9c8669 (logic co-simulated, the cells in the function deck, the model and gate-level benches added), empty HOME | whole CI | 15 min 51 s wall, 106.2 core-minutes; SIGNOFF PASS core, SIGNOFF PASS clezta (38 of 38 rows, 3 of 3 faults) |
| fresh-clone CI of 9544cdf (the same benches; the model's count and the records changed), empty HOME | whole CI | 12 min 47 s wall, 83.7 core-minutes; SIGNOFF PASS core, SIGNOFF PASS clezta (38 of 38 rows, 3 of 3 faults) |
| fresh-clone CI of b7b738a (the commit that records the release; docs and scripts outside CI changed since 9544cdf), empty HOME | whole CI | 13 min 38 s wall, 89.1 core-minutes; SIGNOFF PASS core, SIGNOFF PASS clezta; the same table of results as 9544cdf |
| fresh-clone CI of 2520b08 (the model bench runs its device-noise, VDDP and window-gain runs at 4 pF only, about 30 s a corner instead of 70 s), empty HOME | whole CI | 13 min 48 s wall, 94.5 core-minutes; SIGNOFF PASS core, SIGNOFF PASS clezta; the same table of results |
| fresh-clone CI of 2afe524 (2026-12-24: the idle bench with the synthesised sequencer on transistors, the function deck without its copy of the cells, the rate bench at every corner, the gates bench on its own routed netlist, the second schematic fault), empty HOME | whole CI | 8 min 58 s wall, 37.3 core-minutes; SIGNOFF PASS core, SIGNOFF PASS clezta (39 of 39 rows, 4 of 4 faults) |
| fresh-clone CI of 3caee44 (2afe524 with the docs regenerated, the results script's table reader and one helper for the command benches' environment), empty HOME | whole CI | 9 min 34 s wall, 39.5 core-minutes; SIGNOFF PASS core, SIGNOFF PASS clezta (39 of 39 rows, 4 of 4 faults); the table of results equal to 2afe524's but for window_hold's greatest, 1.4164 against 1.4165 |
| fresh-clone CI of 71e81aa in /tmp (no locked files beside it, so the lock check was not applicable), empty HOME | whole CI | 9 min 39 s wall, 39.2 core-minutes; SIGNOFF PASS core, SIGNOFF PASS clezta (39 of 39 rows, 4 of 4 faults) |
| fresh-clone CI of 93e2682 in /tmp (the flow bench runs the logic bench on its routed netlist; the gates bench, a second flow run, is gone), empty HOME | whole CI | 9 min 2 s wall, 35.1 core-minutes; SIGNOFF PASS core, SIGNOFF PASS clezta (39 of 39 rows, 4 of 4 faults); the README's results |
| fresh-clone CI of d0723e9 in /work/ciH beside the locked files (the shaper's hold, the sequencer's new phases, recovery with four transients, lin with two more resets, the hold bench, the model's count loss), empty HOME | whole CI | 10 min 14 s wall, 36.0 core-minutes; SIGNOFF PASS core, SIGNOFF OPEN clezta (43 of 44 spec items, recovery_blank_end pending; 5 of 5 faults); the README's results |
| fresh-clone CI of 9a96c63 in /work/ciH2 beside the locked files (d0723e9 with the docs and one line of the datasheet script changed), empty HOME | whole CI | 10 min 25 s wall, 38.0 core-minutes; the same verdicts and table of results as d0723e9 |
| fresh-clone CI of 57517e5 in /work/ciJ beside the locked files (the circuits and benches of d0723e9; the datasheet and README generators and comments changed), empty HOME | whole CI | 24 min 45 s wall, 87.5 core-minutes; the same verdicts and table of results as d0723e9; the machine ran slower per core that evening: function at tt, `signoff sim --samples 0`, took 51.4 s wall and 51.1 s CPU on it, against 13.7 s before |
| fresh-clone CI of 70a39c2 in /work/ciK beside the locked files (57517e5 with the docs regenerated and the README results script's default report.json beside its table), empty HOME | whole CI | 24 min 27 s wall, 93.8 core-minutes; the same verdicts and table of results as 57517e5; the README's results |
| fresh-clone CI of 746d321 (the same circuits; the hold fault's patch stale, the model bench voided by a count loss it could not compute under the R2 fault) | whole CI | SIGNOFF FAIL clezta on two faults, mended in d0723e9 (doc/failures.md) |
| tt, eight benches at once (function, window, recovery, lin, hold, model, rate, idle), `signoff sim --samples 0 -j 4`, 2026-12-24 | wall / CPU | 4 min 46 s / 10.7 core-minutes |
| idle at tt, whole channel with the synthesised sequencer on transistors, 3 us, `signoff sim --samples 0` | wall time | 3 min 15 s; idd_ma 0.74916 mA |
| function at tt without the copy of the cells (`make`, after its build) | wall / CPU | 13.7 s / 13.8 s |
| rate at tt (the channel's 75 us train and the model's block runs), single run | wall / CPU | 125 s / 126 s, of which the channel transient 84 to 88 s |
| `signoff run signoff/clezta.toml --release` in the project tree, the same circuits and benches | release bars | lock, spec (38 of 38, 736 s) and faults (3 of 3, 91 s) passed; SIGNOFF PASS clezta |
| window at tt, the same pair | wall / CPU, time points | 910 s / 904 s, 45 851 points, against 20 s / 20 s, 4 704 points |
| recovery at tt (two transients), the same pair | wall / CPU, time points | 1120 s / 1122 s, 30 874 + 30 784 points, against 20 s / 20 s, 3 260 + 3 050 points |

## Integration and step control, function deck, first 3 us at tt, extracted core (2026-12-23)

Each line is one ngspice run of the same deck with `rusage all`; runs started together share the
machine, so time points are the steadier measure. The shaper peak is the deck's first full-scale
peak; it shows whether a setting moves a figure.

| setting | time points | rejected | analysis time | peak (mV) |
|---|---|---|---|---|
| trapezoid, 1 ns steps (as before) | 25 097 | 4 878 | 359 s | 11.588 |
| the same, no step limit | 33 867 | 4 595 | 321 s (lighter load) | 11.520 |
| 0.5 ns, 2 ns step limit | 27 379, 24 464 | 4 876, 4 977 | 289 s, 297 s | 11.467, 11.623 |
| 1 ns clock edges | 24 933 | 5 102 | 287 s | 11.476 |
| reltol 3e-3, trtol 20 | 16 892, 17 321 | 2 543, 2 660 | 189 s, 197 s (lighter load) | 11.731, 11.477 |
| device bypass | 28 286 | 5 793 | 275 s | 3.405 (wrong) |
| gear | 31 394 | 6 412 | 387 s | 11.509 |
| trapezoid damped, xmu 0.4 | 23 458 | 4 264 | 318 s | 11.501 |
| xmu 0.3, 0.45 | 23 139, 23 782 | 4 013, 4 353 | 324 s, 331 s | 11.471, 11.501 |
| xmu 0.4, 2 ns step limit (taken) | 22 374 | 4 200 | 305 s; 419 s under a heavier load | 11.501 |
| the same with trtol 14 / reltol 2e-3 | 18 202 / 18 217 | 3 132 / 3 136 | 360 s / 381 s (heavier load) | 11.488 / 11.488 |
| the same with 0.5 ns clock edges | 22 082 | 3 735 | 408 s (heavier load) | 11.450 |

Plain trapezoid rang at half the step rate on the X sinks' filtered gate after every release
(doc/failures.md), and that ringing both cost time points and moved the peaks: the settings that
damp it (gear, xmu) agree on 11.50 mV, where plain trapezoid read 11.52 to 11.73 mV depending on
the step limit. The whole-channel and charge-amplifier transients now use xmu = 0.4, and the
whole-channel decks a 2 ns step limit, which together save about 15 % of the time points against
the old setting. A looser trtol or reltol would save 10 to 14 % more but moves the peak by 0.1 %,
and the clock's edge rate moves it by 0.45 %, so neither was taken.

With these settings the function and window decks at tt (8 and 7.6 us) took 880 s each, eight
runs sharing the 8 cores, against 1590 and 1566 s before. Nineteen whole-channel runs still put
CI near 250 core-minutes, over the 150 core-minute aim, until the sequencer's logic was
co-simulated (below).

The clock gate did not pay: the free clock still reaches the synchronisers, the DISC edge register,
HIT and the gate itself, so ngspice resolves every clock edge as before, and the gated flip-flops
switch about 0.2 ns after the free ones, which spreads each edge over more time steps. It was
withdrawn, and the sequencer bench keeps the cases written for it (crossings while idle, a request
on each clock around the end of blanking). The window bench now runs both thresholds in one
7.6 us transient instead of two of 4.6 us, each with its own power-up reset. The recovery bench
keeps its two transients, because the second side needs a settled baseline that a single run
cannot give without adding more time than it saves. Faster clock edges and gear integration were
not taken: the first saves little and was not checked against the figures, the second is slower.

With the transistor sequencer the whole-channel transients cost more per simulated microsecond
than at the first landing, and with nineteen of them the CI exceeded both the 30 minute and the
150 core-minute aims. The co-simulated logic below brought it within both.

## Sequencer logic co-simulated (2026-12-23)

The function, window and recovery decks now include spice/seq_cosim.spice in place of
build/seq.spice: rtl/seq.sv runs as a Verilator model (build/seq_cosim.so, from ngspice's
vlnggen) in ngspice's d_cosim, and only the boundary is transistor-level: a sky130_fd_sc_hd__buf_1
input on each of RST_N, POL, WHI, WLO and DISC (into an adc_bridge at half of vddd), and the
transistor drivers of RST (and2_0, the cell that drives it in the synthesised netlist) and of HIT
and BUSY (buf_4, as in build/seq.spice), each fed by a dac_bridge with 0.1 ns edges. The clock is
made inside the logic. Each run at tt, old against new, one old and one new run at a time (another
project's run shared the machine for part of it). Wall and CPU are of the whole `signoff sim`
command, whose own share is a few seconds; time points are ngspice's data rows:

| figure | transistor sequencer | d_cosim |
|---|---|---|
| function wall / CPU | 934 s / 936 s | 20 s / 20 s |
| function time points | 48 166 | 5 336 |
| function errors, hits, resets | 0, 2, 2 | 0, 2, 2 |
| function hits and resets (us) | hits 2.472, 7.362; resets 5.021, 7.711 | hits 2.474, 7.364; resets 5.023, 7.713 |
| function.idd_ma | 0.75794 | 0.73452 (-23.4 uA) |
| function.peak_mv | 11.845 | 11.754 |
| window wall / CPU | 910 s / 904 s | 20 s / 20 s |
| window time points | 45 851 | 4 704 |
| window hold_fs / reset_fs | 1.4545 / 3.4810 | 1.4558 / 3.4825 |
| window hold_worst_fs / reset_worst_fs | 1.3169 / 3.6141 | 1.3181 / 3.6156 |
| recovery wall / CPU | 1120 s / 1122 s | 20 s / 20 s |
| recovery time points | 30 874 + 30 784 | 3 260 + 3 050 |
| recovery residual_pct / extra_resets | 0.036220 / 0 | 0.013635 / 0 |
| recovery resets, electrons and holes (us) | 2.001 to 2.601, 2.011 to 2.611 | 2.003 to 2.602, 2.013 to 2.612 |
| recovery largest shaper sample from the baseline | 103.4 uV, 101.0 uV | 1.6 uV, 1.0 uV |

Supply current: function.idd_ma is the idle current of VDDP, VDDA, VDDD and IREF from 1.2 to
2.2 us. With the transistor sequencer it includes the 66 cells' VDDD current, about 23 uA at idle,
nearly all the 100 MHz clock's switching in the flip-flops. The co-simulated logic draws nothing:
the figure now holds only the boundary cells' leakage (five buf_1, one and2_0, two buf_4, idle) and
the comparators' VDDD, so it reads 23.4 uA lower. The 66 cells' clock kick on VDDD and the shaper
is gone too: the old peak_mv, a maximum, read one clock edge's kick on top of the peak (the
largest 10 ns mean over the pulse is 11.768 mV old and 11.752 mV new, 0.14 % apart). The
recovery residual falls from 0.036 % to 0.014 %: it is the largest 10 ns mean of the shaper from
its baseline, and the transistor cells' kick at each clock edge (about 100 uV at its largest
sample) left up to 4.3 uV in those means, against 1.6 uV without it.

Timing: the logic is zero-delay and its outputs leave d_cosim 2 ns after the clock edge, against
about 0.5 ns of the cells, so resets and hits come 2 ns later. A delay shorter than the decks' 2 ns
step limit lets d_cosim cut ngspice's step back to an output inside the step, and a step rejected
after that left the co-simulator ahead of ngspice (with Icarus, "Error: time reversal ... in Icarus
Shim VPI!", which voids a signoff run; at tt with a d_osc clock and at ss_cold with the clock inside
the logic). With 2 ns no step is cut, and function, window and recovery ran clean at tt, ss_cold
and ff_hot (function at ss_cold: errors 0, hits 2, resets 2, idd_ma 0.6913, peak_mv 10.309, 21 s).

Why Verilator and the RTL: Icarus through ivlng (on the gate netlist build/seq_gates.v with the
kit's functional cell models) gave the same hits and resets as Verilator on the RTL, but libvvp runs
one simulation per ngspice process ("This VVP simulation has already run and can not be reused"),
and the recovery deck's second transient after `reset` got a logic with no ports. Verilator's
model is built anew for each transient. Verilator on the gate netlist with the kit's functional
models compiled but counted no hits and reset 10 ns early (not pursued), so the RTL is what runs;
the logic bench checks the RTL, and `bash tests/logic/run.sh --gates` runs the same bench on the
gate netlist (it passes).

## The sequencer cells in the function deck (withdrawn)

The idle bench (benches/idle.spice) replaced this copy on 2026-12-24: it runs the whole channel
with the synthesised sequencer on transistors for 3 us, no event, so that the supply current holds
the cells' current from the sequencer that the channel has. The function deck runs the logic
co-simulated alone. What follows is the copy's record.

The co-simulated logic draws no current, so function.idd_ma read 23.4 uA low with it alone. The
function deck now also holds the sequencer's 66 cells (build/seq.spice, subcircuit seq_cells) on
the same VDDD, with the bench's RST_N and POL and the requests held low, clocked at 100 MHz
through 100 Ohm from 0 to 2.3 us, which covers the power-up reset, the blanking after it and the
idle window (1.2 to 2.2 us) that idd_ma is taken from. The cells follow the same sequence as the
co-simulated logic in that time, so they draw the current that the channel's own cells draw. At
tt idd_ma reads 0.75784 mA against 0.75794 mA with the transistor sequencer in the channel. The
cost is the clocked stretch: the deck takes about 10 minutes at tt instead of 20 s, while window
and recovery stay at about 20 s.
