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
