# Crossing runs

Each block's shortest bench was run once outside CI at the crossing corners of the specification's
ranges, with `make crossings` (crossings/crossings.toml, which includes signoff/clezta.toml and adds
the corners below). The charge amplifier and bias are the extracted netlists of the drawn cells;
the other blocks are schematics. The runs were made on 2026-12-23 on the tree of commit d8bafb7,
with the lin bench's events moved as in the following commit where noted.

| corner | process | VDDA | VDDP | temp | res, cap |
|---|---|---|---|---|---|
| ss_cold | ss | 1.71 | 1.71 | 0 | high |
| ff_hot_low | ff | 1.71 | 1.71 | 70 | low |
| ss_passives_low | ss | 1.71 | 1.71 | 0 | low |
| ff_passives_high | ff | 1.89 | 1.89 | 70 | high |
| ss_hot | ss | 1.71 | 1.71 | 70 | high |
| vddp_high | ff | 1.71 | 1.89 | 70 | low |
| vddp_low | ss | 1.89 | 1.71 | 0 | high |

| figure | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high | ss_hot |
|---|---|---|---|---|---|
| ENC, e- rms (0 / 70 C, estimate from .noise) | 147.7 / 178.6 | 167.1 / 206.5 | 163.0 / 198.0 | 149.5 / 182.0 | 147.7 / 178.6 |
| rise time, ns (0 / 70 C) | 22.6 / 26.6 | 24.2 / 33.2 | 24.6 / 28.8 | 20.5 / 28.4 | 22.6 / 26.6 |
| phase margin, deg (0 / 70 C) | 78.7 / 78.4 | 77.4 / 76.6 | 78.6 / 78.0 | 77.0 / 76.4 | 78.7 / 78.4 |
| reset phase margin, deg (0 / 70 C) | 63.1 / 62.3 | 60.3 / 58.2 | 60.6 / 59.8 | 62.2 / 60.3 | 63.1 / 62.3 |
| local loop margins, deg (least) | 53.1, 60.9 | 55.6, 59.3 | 50.6, 58.3 | 60.1, 61.8 | 53.1, 60.9 |
| start-up, us | 110.2 | 90.1 | 81.4 | 121.8 | 113.7 |
| shaper OTA margin, deg | 78.3 | 65.7 | 69.2 | 77.2 | 77.2 |
| shaper peak over step | 0.270 | 0.259 | 0.262 | 0.269 | 0.266 |
| discriminator hysteresis, mV | 0.258 | 0.259 | 0.318 | 0.227 | see log |
| nonlinearity, % of full-scale peak | 0.22 | 0.69 | 0.59 | 1.61, then 0.73 with the first event 2 us after the release | 0.86 |
| VDDA / VDDD to the shaper, full-scale peaks per mV | 0.0023 / 0.0003 | 0.0018 / 0.00005 | 0.0019 / 0.0001 | 0.0020 / 0.0002 | 0.0027 / 0.0004 |

The temperature rows of the benches that the specification holds at 0 and 70 C (ENC, rise, margins)
run at both temperatures at every corner, so ss_hot repeats ss_cold there.

VDDP and VDDA at opposite ends (lin and window decks with VDDP set apart, written by crossings/run.sh):

| figure | vddp_high | vddp_low |
|---|---|---|
| nonlinearity, % of full-scale peak | 0.38 | 0.29 |
| window hold / reset, full-scale steps | 1.30 / 3.32 | 1.58 / 3.88 |
| with 6 mV of offset in the worst direction | 1.18 / 3.44 | 1.42 / 4.04 (over the limit of 4) |

The only miss was the window's reset with the offset budget at VDDP 1.71 V, VDDA 1.89 V, slow and
cold: 4.04 full-scale steps against at most 4, because the drawn cell's wiring added about 1.2 fF
to Cf. With Cf drawn smaller to make up for it, and the damped trapezoid, the window_split deck
at vddp_low read again (`signoff sim crossings/crossings.toml window_split --corner vddp_low`,
2026-12-23, extracted core): hold 1.50 and reset 3.82 full-scale steps, 1.34 and 3.98 with the
offset budget, met. The other crossing figures above were not run again after that change. At ff_passives_high
the lin bench first read 1.61 %, because its first event came 1 us after the release, while the
charge amplifier's release pedestal still moved the shaper by about 0.5 mV. The sequencer blanks
the first 1.5 us after every reset, so no counted photon comes that early, and the bench's events
now start 2 us after the release.
