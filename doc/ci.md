# CI time

CI runs `make test`: the sequencer netlist and the drawn core's GDS are built from source, the unit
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

The clock gate did not pay: the free clock still reaches the synchronisers, the DISC edge register,
HIT and the gate itself, so ngspice resolves every clock edge as before, and the gated flip-flops
switch about 0.2 ns after the free ones, which spreads each edge over more time steps. It was
withdrawn, and the sequencer bench keeps the cases written for it (crossings while idle, a request
on each clock around the end of blanking). The window bench now runs both thresholds in one
7.6 us transient instead of two of 4.6 us, each with its own power-up reset. The recovery bench
keeps its two transients, because the second side needs a settled baseline that a single run
cannot give without adding more time than it saves. Faster clock edges and gear integration were
not taken: the first saves little and was not checked against the figures, the second is slower.

The whole-channel transients cost more per simulated microsecond than at the first landing, and
with nineteen of them the CI exceeds both the 30 minute and the 150 core-minute aims. This stands
in signoff/pending (ci_budget).
