# Clezta

Clezta is a photon-counting readout channel for a CZT strip detector in a small-animal X-ray CT
scanner, built in SKY130 at 1.8 V. A charge-sensitive preamplifier with a switched reset feeds a
CR-RC^2 shaper (tau = 100 ns) and a discriminator, and a window comparator on the preamplifier
output asks a SystemVerilog reset sequencer for a reset before the preamplifier leaves its linear
range. The preamplifier is the improved cascode of Thompson's thesis (section 3.4.2) ported to
1.8 V, with two local feedback loops around its cascode and a PMOS reset switch in place of the
feedback resistor. docs/porting.md gives each change and its reason.

```
 detector (bench)                                      +--> window: winref + 2 comp --> WHI, WLO --+
 3.9 pF + 0.1 pF test cap,   IN   +-----------+  OUT   |                                           |
 100 pA leakage  ----------->-----+    csa    +--------+--> shaper: CR + Sallen-Key (ota) --> SH   |
                                  | Cf 40 fF  |                                            |       |
                                  +-----+-----+                      VTHR --> comp (discriminator) |
                                        ^ RST                                              | DISC  |
 IREF --> bias --> VBN (filtered), VBNU |                                                  v       v
 VREF --> shaper baseline               +------------- seq (rtl/seq.sv, hd cells on VDDD) <--------+
 CLK 100 MHz, RST_N, POL -------------------------------------> seq --> HIT, BUSY
```

## Blocks

| block | file | ports |
|---|---|---|
| charge amplifier | spice/csa.spice | IN OUT FB RST VBN VDDA VSSA |
| bias | spice/bias.spice | IREF VBN VBNU VDDA VSSA |
| shaper OTA | spice/ota.spice | INP INN OUT VBN VDDA VSSA |
| shaper | spice/shaper.spice | IN OUT FBK VREF VBNU VDDA VSSA |
| comparator | spice/comp.spice | INP INN OUT VBN VDDA VDDD VSSA VSSD |
| window reference | spice/winref.spice | VTHH VTHL VREF VBNU VDDA VSSA |
| window | spice/window.spice | IN WHI WLO VREF VBNU VDDA VDDD VSSA VSSD |
| channel | spice/channel.spice | IN IREF VREF VTHR CLK RST_N POL HIT BUSY VDDA VSSA VDDD VSSD |
| reset sequencer | rtl/seq.sv | clk rst_n whi wlo disc pol, rst hit busy |

The sequencer is synthesised by Yosys to the kit's sky130_fd_sc_hd cells, and every
whole-channel bench simulates it as the cells' transistor netlists on VDDD.

## Pins

| pin | use |
|---|---|
| IN | detector strip (DC-coupled; leakage of either sign up to 100 pA) |
| IREF | 10 uA reference current into the chip |
| VREF | shaper baseline, 1.0 V, bypassed on the board |
| VTHR | discriminator threshold, set above VREF for the counting sign |
| CLK | 100 MHz sequencer clock |
| RST_N | active-low reset: holds the preamplifier in reset and blanks the count; after its release the sequencer runs one full reset pulse and blanking |
| POL | counting sign: high counts rising shaper crossings of VTHR (electron charge) |
| HIT | one clock high for each counted photon |
| BUSY | high during the reset delay, the reset pulse and the blanking |
| VDDA, VSSA | analog supply, 1.71 to 1.89 V |
| VDDD, VSSD | logic supply for the sequencer and the comparator outputs |

A window comparator watches the preamplifier output. When the output leaves the window (about 1.45
full-scale steps either side of the baseline), the sequencer waits 400 ns so that the photon that
crossed the edge is still counted, closes the reset switch for 600 ns and blanks the discriminator
from the first clock of the pulse to 1.5 us after it. A request that is still present then starts
the next reset at once, for as long as it stays.

## Benches

Every bench is a plain ngspice deck in benches/ that prints its figures as `name = value`; a few
have a Python post-processing step in clezta/post.py (tested in tests/).

| bench | circuit | prints |
|---|---|---|
| enc | csa, bias, shaper and its loads; .noise and a short transient | enc_e (an estimate from .noise), vdda_to_sh_db |
| rise | csa, bias, loads on OUT; 1 ns charge step | rise_ns, gain_mv_fc |
| pm | csa, bias, loads; Tian's method at FB/OUT | pm_deg, pm_reset_deg, crossings |
| local | csa, bias, loads; currents injected at the local loops' nodes | loop1/loop2 margin and crossover estimates |
| ota | shaper with the discriminator; Tian's method at FBK/OUT | pm_deg, crossings |
| shaper | shaper with the discriminator | peak_mv, peaking_ns, ratio, offset_mv |
| comp | discriminator | offset_mv, hysteresis_mv, delay_ns |
| startup | bias, csa and loads, supply ramp, switch closed | settle_us |
| lin | csa, bias, loads, switch opened after a reset | inl_pct |
| function | whole channel with the sequencer, 8 us | errors, hits, resets, idd_ma, peak_mv |
| window | whole channel, both thresholds | hold_fs, reset_fs, hold_worst_fs, reset_worst_fs |
| recovery | whole channel, 3.5 full-scale resets of both signs | residual_pct, extra_resets |
| logic | Icarus bench of rtl/seq.sv | failures |
| flow | OpenROAD flow of the sequencer, sky130hd | slack_slow_ns, slack_fast_ns, violations |

The detector is a bench model (benches/detector.spice): 3.9 pF and a 0.1 pF test capacitor driven
with real edges, 100 pA of leakage with its shot noise in .noise, and charge ramped over the 80 ns
CZT collection time. Noise figures are estimates from .noise, because ngspice has no periodic noise
analysis and its devices are silent in transient runs.

## Results

RESULTS

## Setting up

You need the tools of this machine's kind on PATH: ngspice, Yosys with read_slang, Icarus Verilog,
the OpenROAD flow scripts in $FLOW_HOME, the SKY130 kit in $PDK_ROOT, and `signoff`, the project's
sign-off command. Only a run whose last line is SIGNOFF PASS is signed off. Two commands set
everything up and run it:

- `make` builds the sequencer netlist and runs the whole channel at typical, printing its peaks
  and counts.
- `make test` runs the unit tests and the whole sign-off, then prints signoff/pending, the list of
  what is not met yet.
