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
| supply | 5 V | 1.8 V (VDDA), a separate VDDD for logic | the process; M1's source is VDDA, so the logic gets its own rail |
| M1 | 2160/1.8 um, 500 uA, gm 5.25 mS | pfet_01v8_lvt 720/0.5 um (36 fingers), 380 uA, gm about 6.5 mS | sized for C_t^2/g_m against 4 pF with C_gs near C_det/3; low-Vt because a standard PMOS needs 0.98 V of VSG at this current and leaves no room below the baseline |
| M1 length | 1.8 um | 0.5 um | the flicker term falls with area, not length alone; 0.5 um keeps C_gs near the optimum at the width that gives g_m, and the kit's PMOS flicker coefficient is low enough that the ENC budget holds |
| M2 | 120/1.2 um, 100 uA | lvt 40/0.5 um, 20 uA, in its own well | the sinks carry most of M1's current so that M2 runs at 20 uA and node Y has a high impedance; the own well removes body effect, which would cost 0.1 V of headroom |
| M3, M4, M6 | 96-120/1.2 um, 50 uA each | lvt 100, 20 and 40 um at L = 0.5 um, 20 uA | M3's VSG is M1's VSD: a wide M3 in weak inversion keeps X high so M2 stays saturated at the fast corner |
| sinks | stacked mirrors (M10 to M33) | one degenerated NMOS unit (W/L 8/2 with 21 kOhm) copied by widening the device and the resistor | 1.8 V does not leave room for stacked mirrors; poly degeneration sets the mirror ratio and keeps the sinks' noise low |
| node-Y sink | degenerated mirror | long undegenerated nfet 128/8 with a filtered gate bias | a degenerated sink has its knee at VBN - Vt, 0.4 V at ss cold, where the gain fell below 1000 within 0.1 V of the baseline |
| compensation | 500 fF at the drain of M2 | 0.3 pF MIM at node Y | crossover near 14 MHz with 65 deg of margin into the real load |
| follower | M8, M9 300/1.2 um, 250 uA | M8 lvt 40/1 um at 100 uA, M9 lvt 20/0.35 um in its own well | 100 uA drives the shaper's 5 pF input at 20 V/us; the own well makes OUT track Y one to one |
| feedback | 100 fF with 400 MOhm | 40 fF MIM with a switched reset | 40 fF gives a 44.5 mV full-scale step, which fits the headroom; a reset switch replaces the resistor, as section 5.6 proposes |
| reset path | resistor | minimum PMOS switch driven from VDDA, 1.75 MOhm of high_po in series, a half-size dummy | the series resistor sets the reset zero below a quarter of the crossover at every corner, independent of gate drive |

## Noise

SKY130 PMOS devices have a lower flicker coefficient than the 1.2 um process of the thesis, so
M1 is sized for thermal noise with C_gs near a third of the detector capacitance, and its flicker
share stays within the budget at L = 0.5 um. ENC is an estimate from ngspice's .noise analysis
(the enc bench), because ngspice has no periodic noise analysis and its devices are silent in
transient runs.
