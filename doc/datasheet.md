# Clezta datasheet

Clezta is one photon-counting channel for a CZT strip detector, in SKY130 at 1.8 V. Each photon
that the strip collects gives a charge pulse at IN. The charge-sensitive amplifier integrates it
onto a 40 fF feedback capacitor, the CR-RC^2 shaper (tau = 100 ns) turns the step into a pulse that
peaks about 215 ns later, and the discriminator compares the pulse with VTHR. The sequencer gives
one HIT clock for each crossing in the counting sense that POL selects.

The amplifier has no feedback resistor. Its output climbs in steps, one for each photon, and drifts
with the detector's leakage. A window comparator watches the amplifier output, and when the output
leaves the window the sequencer waits 400 ns (so that the photon that crossed the edge is still
counted), then closes the PMOS reset switch for 360 ns. For that time and 100 ns more, while the
amplifier settles, HOLD clamps the shaper's CR node and its Sallen-Key stage's middle node to
VREF, so neither the reset step nor the release reaches the discriminator, and the discriminator
is blanked for 430 ns after HOLD opens. The dead time, from the reset pulse's first clock to the
end of blanking, is 0.89 us. BUSY is high from the window request to the end of blanking. The dead
time sets the channel's count loss at high rates, and with the detector's leakage also at low
rates (see Count rate).

## Pins

| Pin | Direction | Use |
|---|---|---|
| IN | input | detector strip, DC-coupled; leakage of either sign up to 100 pA |
| IREF | input | 10 uA reference current into the chip |
| VREF | input | shaper baseline, 1.0 V; bypass it on the board (the benches use 50 Ohm and 100 nF) |
| VTHR | input | discriminator threshold, above VREF for the counting sense (5 mV above VREF is about 0.43 of full scale, 22 keV) |
| CLK | input | 100 MHz sequencer clock |
| RST_N | input | active low; holds the amplifier in reset, the shaper held and the count blanked; each release is followed by one full reset pulse, settling and blanking |
| POL | input | counting sense; high counts electron charge (rising shaper crossings) |
| HIT | output | one clock high for each counted photon |
| BUSY | output | high during the reset delay, the reset pulse, the settling and the blanking |
| VDDP | supply | input stage: input device, local loops, follower bias, window replica |
| VDDA, VSSA | supply | the other analog circuits |
| VDDD, VSSD | supply | sequencer and comparator outputs |

HOLD is no pin: the sequencer drives the shaper's hold switches with it inside the channel, high during the reset pulse and the settling (Sequencer timing).

## Supplies

All three supplies run from 1.71 to 1.89 V. VDDP sets the amplifier's baseline (VDDP less the input
device's gate-source voltage), so the shaper sees VDDP almost as it sees the signal. A 1 mV step of
the VDDP source, with the detector returned to ground as in the other benches, gives a shaper pulse
of 2.46 to 2.50 full-scale peaks; returned to the VDDP pin, the detector's 4 pF follows VDDP and the
same step gives a pulse of the same shape at about a tenth of that, 0.246 to 0.250 full-scale peaks:

| Corner | Full-scale peak (mV) | VDDP step, return on ground (mV per mV / full-scale peaks) | VDDP step, return on VDDP (mV per mV / full-scale peaks) |
|---|---|---|---|
| tt | 11.77 | 29.02 / 2.466 | 2.912 / 0.2474 |
| ss_cold | 10.32 | 25.36 / 2.458 | 2.576 / 0.2497 |
| ff_hot | 13.21 | 32.97 / 2.496 | 3.254 / 0.2464 |

These come from the psr bench (figures psr.vddp_fs and psr.vddp_return_fs, their mV per mV beside
them) on the extracted charge amplifier and bias with the other blocks as schematics, run with
`signoff sim signoff/clezta.toml psr --corner CORNER --samples 0`; no row judges them. The tenth
that remains with the return on VDDP was not broken down by source. You should therefore bypass VDDP
together with the detector's return, and better still return the detector to VDDP. A step or ripple of VDDP within the shaper's
band must stay below about 0.1 mV with the return on ground (about 1 mV with the return on VDDP) to
stay clear of a 5 mV threshold. The ENC figures below assume a quiet VDDP: each nV/rtHz of white
noise on VDDP adds the electrons given in the model table (about 56 at tt) in quadrature to the ENC,
with the detector returned to ground. That noise figure was not computed with the return on VDDP;
since the step response keeps its shape and falls tenfold, it would fall to about a tenth.
VDDA and VDDD reach the shaper 10^3 to 10^4 times more weakly (rows psr_vdda and psr_vddd).

## Operating conditions

| Parameter | Least | Typical | Greatest | Unit |
|---|---|---|---|---|
| VDDP, VDDA, VDDD | 1.71 | 1.8 | 1.89 | V |
| temperature | 0 | 27 | 70 | C |
| strip capacitance, test capacitor included | | 4 | | pF |
| detector leakage, either sign | | | 100 | pA |
| charge per photon (full scale) | | | 11.11e3 | electrons (1.78 fC, about 51.5 keV) |
| charge collection time | | 80 | | ns |
| IREF | | 10 | | uA |
| VREF | | 1.0 | | V |
| CLK | | 100 | | MHz |

## Electrical characteristics

Every row below comes from the sign-off run named above its table, at the corners tt (27 C, 1.8 V),
ss_cold (0 C, 1.71 V) and ff_hot (70 C, 1.89 V), with 0 and 70 C at every corner where a row says
so. The Netlist column says whether a figure comes from the extracted core (the drawn charge
amplifier and bias, capacitance only, with the other blocks from their schematics; "logic
co-simulated" where the sequencer's RTL runs in ngspice's d_cosim behind transistor cells), a
schematic, the synthesised or routed gates, or the model. The supply current comes from the idle
bench: the whole channel with the synthesised sequencer on transistors, its clock running and no
event, averaged over 2.5 to 3.0 us after power-up. Noise figures are estimates from .noise, because
ngspice has no periodic noise analysis and its devices are silent in transient runs.

<!-- characteristics: generated by scripts/datasheet.py; do not edit -->

From the sign-off run bash .ci/run on a fresh clone of commit 70a39c2 (empty HOME, 2026-12-24). Typical is the tt corner (the mean of 0 and 70 C where the row runs at both); least and greatest span every corner, temperature and mismatch sample.

| Row | Least | Typical | Greatest | Unit | Limit | Netlist |
|---|---|---|---|---|---|---|
| enc | 146.3 | 169.1 | 204 | e- rms | at most 500 | extracted core |
| rise_time | 22.79 | 25.49 | 32.54 | ns | at most 50 | extracted core |
| phase_margin | 76.26 | 77.72 | 78.8 | deg | at least 60 | extracted core |
| nonlinearity | 0.1187 | 0.1187 | 0.3027 | % of full-scale peak | at most 1 | extracted core |
| recovery | 0.04618 | 0.04618 | 0.08427 | % of full-scale peak | at most 1 | extracted core, logic co-simulated |
| supply_current | 0.7519 | 0.7519 | 0.7519 | mA | at most 1.1 | extracted core, synthesised sequencer on transistors |
| model_agreement | 0.194 | 0.194 | 0.343 | % | at most 5 | model, from block runs on the extracted core |
| enc_typical | 165.8 | 165.8 | 165.8 | e- rms | at most 300 (stretch) | extracted core |
| charge_gain_top | 21.5 | 24.92 | 29.09 | mV/fC | at most 1000 (stretch) | extracted core |
| charge_gain_bottom | 21.5 | 24.92 | 29.09 | mV/fC | at least 0 (stretch) | extracted core |
| function_typical | 0 | 0 | 0 |  | at most 0 | extracted core, logic co-simulated |
| function | 0 | 0 | 0 |  | at most 0 | extracted core, logic co-simulated |
| function_mismatch | 0 | samples only | 0 |  | at most 0 | extracted core, logic co-simulated |
| window_hold | 1.148 | 1.358 | 1.404 | full-scale steps | at least 1 | extracted core, logic co-simulated |
| window_reset | 3.232 | 3.38 | 3.692 | full-scale steps | at most 4 | extracted core, logic co-simulated |
| window_hold_mismatch | 1.282 | samples only | 1.365 | full-scale steps | at least 1 | extracted core, logic co-simulated |
| window_reset_mismatch | 3.367 | samples only | 3.45 | full-scale steps | at most 4 | extracted core, logic co-simulated |
| reset_phase_margin | 57.46 | 60.65 | 62.69 | deg | at least 45 | extracted core |
| shaper_ota_phase_margin | 66.36 | 74.18 | 78.17 | deg | at least 60 | schematic |
| startup | 89.68 | 100.6 | 110.3 | us | at most 200 | extracted core |
| logic_bench | 0 | 0 | 0 |  | at most 0 | RTL |
| logic_slack_slow | 0.5117 | 0.5117 | 0.5117 | ns | at least 0 | routed gates |
| logic_slack_fast | 0.1473 | 0.1473 | 0.1473 | ns | at least 0 | routed gates |
| logic_routing | 0 | 0 | 0 |  | at most 0 | routed gates |
| window_hold_offset | 1.033 | 1.225 | 1.25 | full-scale steps | at least 1 | extracted core, logic co-simulated |
| window_reset_offset | 3.345 | 3.515 | 3.848 | full-scale steps | at most 4 | extracted core, logic co-simulated |
| loop_single_crossing | 1 | 1 | 1 |  | at most 1 | extracted core |
| reset_loop_single_crossing | 1 | 1 | 1 |  | at most 1 | extracted core |
| ota_single_crossing | 1 | 1 | 1 |  | at most 1 | schematic |
| recovery_single_reset | 0 | 0 | 0 |  | at most 0 | extracted core, logic co-simulated |
| local_loop1_margin | 53.29 | 56.2 | 68.31 | deg | at least 45 | extracted core |
| local_loop2_margin | 59.27 | 60.08 | 63.32 | deg | at least 45 | extracted core |
| local_loop1_speed | 7.135 | 7.613 | 8.297 | x main-loop crossover | at least 5 | extracted core |
| local_loop2_speed | 13.24 | 14.61 | 16.68 | x main-loop crossover | at least 5 | extracted core |
| shaper_peaking | 181.9 | 215.8 | 259.2 | ns | at most 350 | model, from block runs on the extracted core |
| logic_gates | 0 | 0 | 0 |  | at most 0 | routed gates |
| discriminator_hysteresis | 0.258 | 0.272 | 0.272 | mV | at most 0.5 | schematic |
| discriminator_offset | 0 | 0.002 | 0.002 | mV | at least -0.5, at most 0.5 | schematic |
| shaper_shape | 0.2593 | 0.2659 | 0.2691 |  | at least 0.25, at most 0.29 | schematic |
| psr_vdda | 0.001566 | 0.00182 | 0.0024 | full-scale peaks per mV | at most 0.1 | extracted core |
| psr_vddd | 4.133e-05 | 4.133e-05 | 0.0002774 | full-scale peaks per mV | at most 0.1 | extracted core |
| hold_switch_ron | 66.36 | 143.8 | 547.2 | Ohm | at most 1000 | schematic |
| dead_time | 0.89 | 0.8901 | 0.8901 | us | at most 1 | extracted core, logic co-simulated |
| recovery_blank_end | 0.6572 | 0.6837 | 1.19 | % of full-scale peak | at most 1 | extracted core, logic co-simulated |
| count_loss_250k | 18.51 | 18.97 | 18.99 | % of photons | at most 20 | model, from block runs on the extracted core |
| count_loss_10k | 4.046 | 4.046 | 4.706 | % of photons | at most 5 | model, from block runs on the extracted core |
| rate_agreement | -2 | -2 | -1 | hits | at most 0 | extracted core, logic co-simulated, and the model from block runs |

discriminator_hysteresis is the difference of the discriminator's two trip points on the comp bench's ramp of 1 mV/us through 1 kOhm, so it holds the comparator's delay on each edge as well as its hysteresis. The static hysteresis, which sets how the discriminator re-triggers on noise near the threshold, is smaller; none of the benches measures it.

The charge gain spreads 35 % over the corners (21.5 to 29.1 mV/fC), against the 5 % stretch aim, which is not met; the rows charge_gain_top and charge_gain_bottom carry the two ends with placeholder limits, so their status says nothing of the spread.

Model figures (`make records`, model from block runs on the extracted core at each corner):

| Corner | Charge gain (mV/fC) | Peaking time (ns) | Amplifier gain alone across the window (%) | Lin bench's events, model / transistors (%) | ENC (e- rms) | Each nV/rtHz of VDDP noise adds (e- rms) |
|---|---|---|---|---|---|---|
| tt | 25.063 | 215.8 | 0.018 | 0.084 / 0.116 | 165.1 | 56.1 |
| ss_cold | 21.602 | 259.2 | 0.088 | 0.316 / 0.307 | 145.6 | 51.0 |
| ff_hot | 29.317 | 181.9 | 0.058 | 0.319 / 0.291 | 204.5 | 60.6 |

The amplifier's gain alone is its 1 MHz charge gain against its output level, across each corner's window plus one full-scale step (model); it is not the channel's nonlinearity, which the nonlinearity row gives from the lin bench. The next column runs the model at the lin bench's own positions and charges beside the lin bench's own figure, from the same records run.

Share of the output noise power by block (model bench, from the .noise run at 4 pF):

| Corner | csa | shaper | bias | detector | discriminator | window | supply | pins |
|---|---|---|---|---|---|---|---|---|
| tt | 82.3 % | 15.9 % | 0.4 % | 0.6 % | 0.5 % | 0.1 % | 0.1 % | 0.1 % |
| ss_cold | 76.1 % | 21.8 % | 0.4 % | 0.8 % | 0.6 % | 0.1 % | 0.1 % | 0.1 % |
| ff_hot | 88.2 % | 10.4 % | 0.4 % | 0.4 % | 0.4 % | 0.1 % | 0.1 % | 0.1 % |

<!-- characteristics: end -->

## Sequencer timing

| Interval | Time | Note |
|---|---|---|
| synchroniser | 2 clocks (20 ns) | on WHI or WLO and on DISC |
| reset delay, t_defer | 400 ns | from a window request while idle |
| reset pulse, t_rst | 360 ns | RST and HOLD high; a request during the pulse is ignored |
| settling, t_settle | 100 ns | HOLD alone high while the amplifier settles after the release |
| blanking after HOLD opens, t_blank | 430 ns | the shaper's leakage level returns; a request during or at the end of settling or blanking starts the next pulse at once |
| dead time | 0.89 us | from the pulse's first clock to the end of blanking (row dead_time, at most 1.0 us); BUSY covers it and the delay |
| HIT | 1 clock | for each crossing in the counting sense outside blanking, re-armed below threshold |

A request that stays set repeats the reset for as long as it stays. RST_N's release passes a
two-flop synchroniser, so the first reset after it starts two clocks later and can never start
half loaded. RST, HOLD and BUSY are bits of the phase register, each straight from a flip-flop.
rtl/seq.sv gives the reason for each length: the reset pulse and the settling from the recovery
bench at ss_cold, the slowest corner, and the blanking from the count loss that the model gives at
each corner. The sequencer has 19
flip-flops; it meets timing at the slow and fast corners with a 5 % derate after the kit's stock
OpenROAD flow (rows logic_slack_slow and logic_slack_fast).

## Threshold dispersion

The threshold that a pulse meets is VTHR less VREF, moved by the discriminator's input offset and
by the shaper's baseline against VREF. Both come from device mismatch, so they differ from channel
to channel, and the specification's figures are untrimmed. `make dispersion` runs
benches/dispersion.spice on 30 fixed-seed mismatch samples at tt (records/dispersion.toml). Each
run holds the charge amplifier in reset, reads the shaper's baseline against VREF, ramps VTHR from
10 mV above VREF to 10 mV below it and back at 1 mV/us, and takes the discriminator's offset as the
mean of its input (SH less VTHR) at the two trips and its hysteresis as their difference, which
on this 1 mV/us ramp holds the delay of each edge too, like discriminator_hysteresis above. A
full-scale charge at the end of the run gives the channel's gain. The per-sample values are in
doc/records/threshold_dispersion.csv. The two parts come from separate devices and add in
quadrature; the last two rows take the sum sample by sample as a check, the last with half the
hysteresis in it, as the rising threshold sees it. The detector's leakage adds a systematic
baseline shift of its own (see Count rate), which is not part of these figures. The run holds the
rising threshold to the offset budget of the shaper and the discriminator, 2 mV at three sigma, as a
printed row that gates nothing. The spread is the channel's untrimmed figure, and a per-channel
threshold trim is what removes it.

<!-- dispersion: generated by clezta/dispersion.py (make dispersion); do not edit -->

From signoff sim records/dispersion.toml dispersion --corner tt --schematic --samples 30 at 9117360,
2026-12-24, 1.3 min wall, 2.5 core-minutes: 30 fixed-seed mismatch samples at tt, every block from
its schematic. Electrons are taken at each sample's own full-scale peak (mean 12.033 mV for 11110
electrons collected over 80 ns, 923 e- per mV), keV at 4.64 eV per electron. Hysteresis: mean 0.258
mV, sigma 0.045 mV. Three sigma of the rising threshold is 2.47 mV, over the 2 mV budget.

| Part | Mean (mV) | Sigma (mV) | Sigma (e- rms) | Sigma (keV) |
|---|---|---|---|---|
| discriminator input offset | -0.032 | 0.316 | 291 | 1.35 |
| shaper baseline against VREF | +0.140 | 0.753 | 695 | 3.23 |
| sum in quadrature |  | 0.816 | 754 | 3.50 |
| offset less baseline, per sample | -0.172 | 0.823 | 760 | 3.53 |
| rising threshold, per sample | -0.043 | 0.825 | 762 | 3.53 |

<!-- dispersion: end -->

## Count rate

Each photon moves the amplifier output by about 0.4 to 1 full-scale step, and the window trips
55 to 64 mV above and 60 to 68 mV below the output's baseline (1.1 to 1.8 steps; doc/records/window.csv,
read by the model bench at tt, ss_cold and ff_hot), so the channel resets after every two or three
photons. Each reset costs 0.89 us of dead time (the pulse, the settling and the blanking), and a
photon that arrives in the 400 ns delay before it is lost too if its pulse crosses the threshold
only once blanking has begun. The model counts a photon train against the threshold with this
timing, read from rtl/seq.sv, with the shaper held during the pulse and the settling, with pile-up
of the shaped pulses, and with the window's trip distances, the window comparators' delays, the
output's level after a reset, the shaper's baseline offset and the discriminator's offset and
hysteresis that the model bench reads at each corner (`make records`, model/records.py).

The plot gives the count loss for 2000 photons of 20 to 50 keV at each rate, spread evenly in
energy, with 100 pA of leakage of either sign, against the photons whose pulse alone fires the
discriminator at that corner and leakage. That leaves out the photons under the untrimmed
threshold, which no rate counts: with 100 pA into IN the shaper's baseline shift raises the trip
by 1 to 3.5 keV over the nominal threshold (at tt and ss_cold), and the channel's threshold is
trimmed per channel in a later step. The leakage alone fills the window: 100 pA ramps the amplifier
output by about 2.5 mV/us, from the baseline to a window edge in about 24 us, so even at low rates
the channel resets that often and is blanked 3 to 4 % of the time. Below 100 kcps the channel loses
2 to 6 % of its photons, most of them in that blanking. Above about 100 kcps the photons' own resets
and pile-up take over: 20 to 30 % are lost at 470 kcps and about half at 1.2 Mcps (records of
2026-12-24 at the three corners). The rows count_loss_250k and count_loss_10k hold the loss at
250 and 10 kcps to at most 20 % and 5 % at every corner, from 6000-photon trains of 25 to 50 keV
in the model bench (worst 19.0 % and 4.7 %). Before the hold, each reset blanked 2.1 us and the
channel lost 21.6 to 31.0 % at 250 kcps and 6.5 to 7.9 % at 10 kcps at tt.

The rate_agreement row checks the model's count against the whole channel on transistors at
every corner (30 photons near 400 kcps; the plot gives both at each corner of the sign-off run),
and doc/rate.md also compares one longer transistor-level run with the model's count for the same
photons.

![count loss against rate](datasheet_rate.png)

## Curves

Shaper pulses for four charges, transistors:

![shaper pulses](datasheet_pulses.png)

Output noise density and ENC against strip capacitance (model, from the .noise spectra at three
strip capacitances, with the transistor bench's figure at 4 pF):

![noise](datasheet_noise.png)

Charge gain at each corner (transistors) and the model's deviation from one straight line for
charges of either sign from start positions across the window. The model's nonlinearity holds only
the amplifier's charge gain against its output level, read at 1 MHz in the model bench, and stays
under 0.1 %; the transistor lin bench, which also sees the shaper and the transient settling,
reads 0.15 to 0.30 % (row nonlinearity).

![linearity](datasheet_linearity.png)

## Layout

The charge amplifier (200.7 x 130.3 um) and the bias (30.9 x 211.3 um) are drawn by
layout/core.py, DRC and LVS clean in Magic and netgen (signoff/core.toml). The shaper, the
comparators, the window reference and the sequencer are not drawn yet.

![charge amplifier layout](layout_csa.png)

The plots and the generated tables are made by `python scripts/datasheet.py --run "..."` from the
sign-off run's spec/values.csv, the lin bench's waveform of that run and the records in
doc/records/, and are committed with that script.
