# Porting the charge amplifier

The charge amplifier is the improved cascode of "A low-noise, wide-band CMOS charge-sensitive
preamplifier for use with a cadmium zinc telluride strip detector in a high-resolution small animal
x-ray CT system" (L. H. Thompson, Master's thesis, University of Tennessee, 1999), section 3.4.2,
Figure 3.8 and Table 3.4. That design runs from 5 V in a 1.2 um process. Clezta keeps its topology:
a PMOS input device M1, a cascode M2 held by two local loops (M3 with M4 around M2, M6 around M4),
degenerated NMOS sinks and a PMOS source-follower output (M7, M8, M9), compensated at the drain of
M2 (node Y). This page lists what changed at 1.8 V in SKY130 and why.

## Changes

| part | thesis (section 3.4.2) | Clezta | reason |
|---|---|---|---|
| supply | 5 V, one rail | 1.8 V on three pins: VDDP for the input stage, VDDA for the rest of the analog blocks, VDDD for the logic | the process; M1's source is the input reference, so it gets a pin that nothing noisy shares (see below) |
| M1 | 2160/1.8 um, 500 uA, gm 5.25 mS | pfet_01v8_lvt 720/0.5 um (36 fingers), 380 uA, gm about 6.5 mS | sized for C_t^2/g_m against 4 pF with C_gs near C_det/3; low-Vt because a standard PMOS needs 0.98 V of VSG at this current and leaves no room below the baseline |
| M1 length | 1.8 um | 0.5 um | the flicker term falls with area, not length alone; 0.5 um keeps C_gs near the optimum at the width that gives g_m, and the kit's PMOS flicker coefficient is low enough that the ENC budget holds |
| M2 | 120/1.2 um, 100 uA | lvt 40/0.5 um, 20 uA, in its own well | the sinks carry most of M1's current so that M2 runs at 20 uA and node Y has a high impedance; the own well removes body effect, which would cost 0.1 V of headroom |
| M3, M4, M6 | 96-120/1.2 um, 50 uA each | lvt 100, 20 and 40 um at L = 0.5 um, 20 uA | M3's VSG is M1's VSD: a wide M3 in weak inversion keeps X high so M2 stays saturated at the fast corner |
| sinks | stacked mirrors (M10 to M33) | one degenerated NMOS unit (W/L 8/2 with 21 kOhm) copied by widening the device and the resistor; the four sinks at M1's drain from a unit of their own with 0.7 V of degeneration | 1.8 V does not leave room for stacked mirrors; poly degeneration sets the mirror ratio and keeps the sinks' noise low, and M1's drain sits high enough for a large drop |
| node-Y sink | degenerated mirror | long undegenerated nfet 128/8 with a filtered gate bias | a degenerated sink has its knee at VBN - Vt, 0.4 V at ss cold, where the gain fell below 1000 within 0.1 V of the baseline |
| compensation | 500 fF at the drain of M2 | 0.3 pF MIM at node Y | crossover near 14 MHz with 65 deg of margin into the real load |
| follower | M8, M9 300/1.2 um, 250 uA | M8 lvt 40/1 um at 100 uA, M9 lvt 20/0.35 um in its own well | 100 uA drives the shaper's 5 pF input at 20 V/us; the own well makes OUT track Y one to one |
| feedback | 100 fF with 400 MOhm | 40 fF MIM with a switched reset | 40 fF gives a 44.5 mV full-scale step, which fits the headroom; a reset switch replaces the resistor, as section 5.6 proposes |
| reset path | resistor | minimum PMOS switch driven from VDDA, 1.75 MOhm of high_po in series in an n-well tied to IN, a half-size dummy | the series resistor sets the reset zero below a quarter of the crossover at every corner, independent of gate drive; the well keeps its noise out of IN |

## Supplies

M1's gate is held to the detector's return by the strip capacitance, so its source is the input
reference: a step of M1's supply moves OUT by about C_t/Cf, a hundred times. With M1 on the
analog supply of the shaper and the comparators, a 1 mV step of that source (10 ns edge, through
the bench's 0.5 Ohm and 2 nH) gave a shaper pulse of 2.3 full-scale peaks and a count. The input
stage therefore has its own pin, VDDP: M1, M3 and M6 with the local-loop capacitors, the M7
mirror family with the follower's source M8, and the window's replica of M1. Each of these draws a
constant current. The switch driver, the bias, the shaper and the comparator inputs stay on VDDA.
The baseline (VDDP - |VGS1|) and the follower's upper knee (VDDP - Vdsat8) share one pin, so a
difference between VDDP and VDDA within the supply range moves neither the room above the
baseline nor the window. The psr bench steps each source by 1 mV: VDDA and VDDD now reach the
shaper at about 0.02 and 0.001 mV per mV, while VDDP gives about 30 mV per mV (2.5 full-scale
peaks), so the board must bypass VDDP together with the detector's return.

## Noise

SKY130 PMOS devices have a lower flicker coefficient than the 1.2 um process of the thesis, so
M1 is sized for thermal noise with C_gs near a third of the detector capacitance, and its flicker
share stays within the budget at L = 0.5 um. ENC is an estimate from ngspice's .noise analysis
(the enc bench), because ngspice has no periodic noise analysis and its devices are silent in
transient runs.

Two parts of the first design added noise at no gain. The four sinks at M1's drain copied the
shared bias unit, whose 0.2 V of degeneration left their noise current at about that of 2 kOhm
each (17.7 % of the output noise power at typical). They now copy a unit of their own inside the
charge amplifier, a copy of M7's current into an 8/2 device over 70 kOhm (0.7 V), filtered to
about 20 kHz, and their degeneration is 7.8 kOhm each. The reset string of ten 175 um high_po
strips sat over the substrate: with the switch open, its capacitance to the substrate coupled its
thermal noise into IN (14 %). The strips now sit in an n-well tied to IN, so the string's noise
currents return to IN within the string. The well adds about 0.3 pF of junction capacitance to
IN, which the extraction of the drawn cell holds. At typical the enc bench's figure fell from
182.5 to 166.7 e- rms on the schematic with that capacitance added by hand (`signoff sim
signoff/clezta.toml enc --corner tt`); M1 is now about half of the output noise power.

