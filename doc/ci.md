# CI time

CI runs `make test`: the sequencer netlist is built from the RTL, the unit tests run, and
`signoff run signoff/clezta.toml` runs every bench at every corner, with the mismatch samples and
the planted faults. The figures below are wall times from a CI run on a clean clone on an 8-core
machine on 2026-12-23, each ngspice run on one thread and up to eight at once.

| runs | each (min) | runs | total (core-min) |
|---|---|---|---|
| short benches (enc, rise, pm, local, ota, startup) at 3 corners and 0 and 70 C | 0.03 to 0.15 | 36 | 3 |
| lin, 25 us without the sequencer, 3 corners | 0.15 | 3 | 0.5 |
| function, 8 us, 3 corners and 5 mismatch samples | 8.7 to 10.0 | 8 | 74 |
| window, 2 x 4.6 us, 3 corners and 5 mismatch samples | 9.3 to 10.4 | 8 | 78 |
| recovery, 2 x 5.1 us, 3 corners | 11.0 to 12.0 | 3 | 34 |
| sequencer bench (Icarus) and OpenROAD flow | 0.05 and 1.3 | 2 | 1.5 |
| planted faults (sequencer bench, pm at every corner) | | 2 | 0.2 |
| total | | | about 190 |

The whole-channel transients dominate, as the plan expected, but each costs about twice the
plan's 5 core-minutes, because the sequencer's 66 cells switch at 100 MHz through the whole run.
The plan's 160 core-minutes become about 190, and the CI takes about 30 to 33 minutes against the aim of 30
minutes. The function run at typical alone takes about 8.5 minutes.
