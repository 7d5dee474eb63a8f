# Design failures

Each failure met while designing the channel, with its cause and the fix that is in the design now.

## Standard-Vt input device
A standard pfet_01v8 for M1 needed 0.98 V of VSG at 400 uA, which put the baseline near 0.8 V and
left no room for the node-Y sink and M9 below it. M1 is now a low-Vt PMOS (VSG 0.33 V at ff hot
to 0.65 V at ss cold).

## Body effect in the cascode and the follower
With their bulks at VDDA, M2 and M9 lost about 0.1 V of headroom to body effect and OUT did not
track node Y one to one. Both sit in their own wells now (M2's bulk at X, M9's at OUT).

## Local loop collapse at the fast corner
At ff hot the nodes Q and G4 collapsed and M2 went into triode, because M3 in strong inversion
pulled X too low. M3 is now wide and in weak inversion, so its VSG (M1's VSD) stays small.

## Node-Y sink knee
A degenerated copy of the bias unit at node Y has its knee at VBN - Vt, about 0.4 V at ss cold.
The open-loop gain fell below 1000 within 0.1 V below the baseline. The node-Y sink is now a long
undegenerated nfet (128/8) with its own filtered gate bias.

## Gain limited by the node-Y sink
With M2 at 40 uA and a short sink the open-loop gain stopped near 2900. M2 now runs at 20 uA and
the sink is 8 um long.

## Rise time with 0.5 pF of compensation
0.5 pF at node Y gave a crossover too low for the rise-time target with margin. 0.3 pF gives a
crossover near 14 MHz with 65 deg.

## Bias reference node tied to the pin
The IREF pin drove the reference node directly, so the bench source's capacitance sat on VBNU. A
series poly resistor now separates the pin from the node.

## Underdamped local loop around the cascode
The local-loop bench found the M3 loop (M3 senses X and drives the cascode gate Q through M4) with
a damping factor of 0.1, about 11 deg of estimated margin, ringing at 240 MHz. Its unity-gain
frequency gm3/C_Q lay far above the pole at X, which carries M1's drain and M3's gate. 0.2 pF from
Q to VDDA brings it to about 58 deg at 6 to 7.5 times the main-loop crossover, and 0.1 pF at G4
keeps the M6 loop, which the change left at 39 deg, near 59 deg.

## Shaper peak low and late with the ideal network values
With the values that make an ideal follower's network exactly CR-RC^2, the transistor shaper read
its peak 9 % low and 20 ns late. The OTA's closed-loop output resistance (about 1.8 kOhm) sits in
series with C1 and its mirror pole adds delay. Cd was raised from 5 to 8 pF so that R2 could grow
against that resistance, and R1 and R2 were then set on the transistor step at typical.

## Shaper OTA systematic offset
A plain five-transistor OTA had about 3 mV of systematic offset, because its diode node and its
output differ by up to 0.2 V over the corners. Cascodes on the input pair, biased from the tail,
and a 4 um long PMOS mirror bring it to within 0.4 mV.

## Comparator output glitches
The first comparator took its hysteresis from a current that the output logic steered into the
second-stage loads. The full-swing output edges coupled through the steering switches and gave a
3 ns glitch at every crossing. Hysteresis now comes from a cross-coupled PMOS latch in the third
stage's load, behind a gain of about 60, with the logic output outside the loop.

## Window reference loop margin
The loop that forces VREF across R_x had 18 deg of margin, with its crossover at 8.6 MHz above
the pole that R_x (500 kOhm) makes at its node. A 1 uA amplifier tail and 3.9 pF at the gate
node give 64 to 70 deg.

## Sequencer floorplan too tight
The first core for the sequencer flow was 57 % filled, and global placement raised the target
density from 0.45 to 0.66 with only a warning. The die became 56 x 56 um (about 41 % filled).
With HOLD, the SETTLE phase and the release synchroniser (19 flip-flops) the same die was 49 %
filled at the floorplan, and it is now 62 x 62 um (39 %).

## Unconstrained timing endpoints went unnoticed
OpenSTA's check_setup returns 0 even when it lists unconstrained endpoints, so a run without
output delays still printed slack. The flow's timing script now fails on any unconstrained
endpoint other than the first stage of a synchroniser.

## Slow tail and low gain at the lower window edge
At ss cold the lin bench read 2.4 % of full scale, with the peaks at the lower window edge 2 to
3.5 % low. The node-Y sink was not cascoded, so near its knee its drain-gate capacitance coupled Y
into its RC-filtered gate bias, whose 0.65 us recovery left a microsecond tail on each step, and its
r_ds held the open-loop gain near 5000. A low-Vt cascode (80/1) biased from a third copy of M7 now
keeps the sink's drain near 0.18 V. The open-loop gain is above 50000 over +/-115 mV at ss cold and
the nonlinearity 0.83 %.

## Bond-wire ringing on the logic supply
With 2 nH undamped bond wires on VDDD, every logic edge rang at GHz, and a whole-channel transient
took 30 minutes. The bench now damps the logic wires with 20 Ohm, and the whole-channel decks use
the KLU solver, which brings the function bench to about 8 minutes. A looser time-step control
(trtol = 40) was tried first and dropped, because it moved the reset pedestal by 2 mV.

## Comparator supply current follows its output
The comparator converts its latch to a full-swing level with mirrors on VDDA, which draw about
5 uA in one output state only. Each window trip steps VDDA through the bench supply's 0.5 Ohm,
and the charge amplifier's output, which follows VDDA about a hundredfold, moves by 0.3 mV (0.8 %
of full scale) on exactly the events that cross a threshold. It costs the lin figure about 0.5 %
(0.67 to 0.83 % against 0.11 to 0.22 % without it). Moving the level restore to VDDD removed the
step, but the mirrors' gates, referred to VDDA, then coupled the clock's ripple on VDDD back into
the comparator inputs: the shaper output moved by 2 mV peak to peak and the recovery figure rose to
8 to 11 %. That version was withdrawn, and the state-dependent current is still there. A fix needs
a level restore whose VDDA current does not depend on its state and which takes nothing from VDDD
into the analog side.

## Window bench ramp too short at the slow corner
At ss cold the leakage, which opposes the upward ramp, and the larger MIM capacitance left OUT
65 mV above the baseline at the end of the ramp, short of the high threshold. The ramp is now
25 mV/us for 2.2 us.

## HIT too weak at the slow corner
At ss cold the HIT pulse reached only 0.82 V of 1.71 V into the bench's 1 pF, because the
sequencer's flip-flop drove the pin directly, so no photon was counted. The netlist script now puts
a buf_4 driver on HIT and BUSY.

## Input device on the shared analog supply
M1's source was on VDDA with the shaper and the comparators. Because M1's gate is held to the
detector's return, OUT moved by about a hundred times any step of that supply: a 1 mV step of the
VDDA source with a 10 ns edge gave a 27.5 mV shaper pulse (2.3 full-scale peaks) and a count, and
each window trip moved OUT by 0.3 mV through the comparators' state-dependent VDDA current. The
input stage (M1, M3, M6, their loop capacitors, the M7 family with M8, and the window's replica)
now has its own pin VDDP. The psr bench reads about 0.02 mV at the shaper per mV of VDDA step, and
the nonlinearity fell from 0.66 to 0.83 % to about 0.3 %, since a window trip no longer reaches OUT.

## Phase margin printed on another branch
The pm bench read the margin as 180 deg plus the loop's continuous phase at the crossover, and the
continuous phase can start a whole turn off. At ff, 1.89 V, 70 C with res and cap high it printed
435.07 deg for a margin of 75.07 deg, and a margin of 10 deg would have printed 370 and passed.
Every margin (pm, reset, shaper OTA, the local bench's main loop) is now computed in
clezta/local.py from Tian's two runs and folded into (-180, 180], with tests on a loop read two
turns later and on an inverted loop.

## Supply current short of a pin
With a third supply the idle current summed in the function deck would have left out VDDP,
about 0.46 of the 0.77 mA. The sum now runs in clezta/measure.py over the pins VDDP, VDDA, VDDD
and IREF, and fails when any of them is missing.

## Noise from the input sinks and the reset string
At typical, ngspice's per-device noise summary of the enc bench put 17.7 % of the output noise
power in the four sinks at M1's drain and 14 % in the reset string, against 43 % in M1. The sinks
copied the shared bias unit with only 0.2 V of degeneration, and the string, over the substrate
with the switch open, coupled its thermal noise into IN through its own capacitance. The sinks
now copy a filtered unit of their own with 0.7 V of degeneration, and the string sits in an
n-well tied to IN. ENC at typical fell from 182.5 to 166.7 e- rms on the schematic, with the well's junction added by hand.

## Layout slips caught by LVS and DRC
Drawing the core, LVS found M8's ten-finger diffusion across the VDDP well tap (VBP shorted to
VDDP, with a stray varactor), MC's drain strap one column short, MXD's gate bar not reaching its
drain (its diode open), and the VBX line under a via stack of GS. Magic's rules found MIM bottom
plate tabs within 1.34 um of the capacitor (capm.11) and diffusion more than 15 um from a tap
(LU.2, LU.3). Each was mended in layout/core.py: the tap moved, the strap extended, a link added,
the line rerouted, the plates widened along a whole side, taps added.

## Couplings into IN in the first drawing
The long RST wire ran beside the reset string's well and gave 1.26 fF to IN, about 2.3 fC per
edge, and metal 4 over the MIM plates added 2.2 fF to Cf (gain 6 % low). RST now runs low with
VDDA and VSSA between it and IN, and every MIM is contacted along one edge, which leaves 0.85 fF of
wiring from IN to FB. About 0.14 fF from RST and 0.13 fF from the switch gate remain. They were
the first suspects for the recovery miss on the extracted core, which turned out to have other
causes (below).

## Clock gate slower to simulate
Gating the idle counter and phase with the kit's clock gate made the function bench's run 12.5 %
longer (1464 s against 1301 s), because the free clock still needs every edge resolved and the
gated flip-flops switch 0.2 ns later. The gate was withdrawn.

## Linearity read inside the release transient
At ff, 1.89 V, 70 C with res and cap high the lin bench read 1.61 % on the extracted core, all of
it from its first event, 1 us after the switch opened, while the release pedestal still moved the
shaper by about 0.5 mV. The sequencer blanks 1.5 us after every reset, so the bench's events now
start 2 us after the release, and the figure is 0.73 %.

## Recovery missed on the extracted core: integration ringing and the clock's kick
On the extracted core the recovery bench read 1.65 % at typical (1.72 % after the Cf change) and
up to 1.77 % at ff_hot in the CI run, against 0.47 % on the schematic. A short run of the
charge amplifier, bias and loads with a reset at 1 us and another after a 3.5 full-scale event
(not a product bench) showed the X node and the X sinks' filtered gate VBX ringing at 250 MHz,
half the 2 ns step rate, for microseconds after every release, on the schematic as well as on
the extracted core (45 against 16 uV rms on X). That is trapezoidal integration ringing on a
stiff node, not a circuit oscillation: with gear integration, or with the trapezoid damped by
xmu = 0.4, it is gone (X below 0.1 uV rms) and the shaper settles to within 10 uV. The ringing
read into the shaper and into the function bench's first peak (11.59 mV plain against 11.50 mV
damped or gear). Every transient deck that holds the charge amplifier now sets xmu = 0.4, which
was also 11 % faster than plain trapezoid on the function deck, where gear was 8 % slower.

The rest of the figure, about 100 uV on the shaper, is the clock: within 0.5 ns of each clock
edge the shaper output kicks by up to 0.1 mV, in the baseline window as much as after the reset,
and the recovery measurement took the largest single sample. ngspice crowds its time points
around the edges, so the plain sample mean of the baseline weighed the kick too. Measurement
fix: waveform levels are now time-weighted means, and the recovery residual is the largest
distance of a whole clock period's mean from the baseline; the largest single sample is still
printed in the bench's log. Result at typical on the extracted core: 0.036 % (1.9 and 4.3 uV), with
the largest single samples at 103 and 101 uV. The same time-weighted mean moved the function
bench's supply current at typical from 0.876 to 0.758 mA: the sample mean had weighed the current
spikes at the clock edges many times over.

## Window reset bound missed at ss_cold on the extracted core
The CI run read window_reset_offset 4.04 full-scale steps at ss_cold, against at most 4. The
charge gain on the extracted core was 2.6 to 3.6 % below the schematic's (20.86 against 21.42
mV/fC at ss_cold), because the drawn cell adds about 1.2 fF to the feedback capacitance (0.85 fF
of IN-FB wiring, part of the 1.4 fF from IN to S), and the window's thresholds are fixed in
volts. Cf is now drawn 4.25 um square (38.8 fF of MIM) so that MIM and wiring make 40 fF again.

## Planted reset-path fault no longer applied
The fault csa_short_reset_resistor patched the reset string in spice/csa.spice, but the string's
body terminal had moved to IN, so the patch no longer applied (CI: "1 out of 1 hunk FAILED"), and
with csa drawn the benches simulate the extracted cell, which a schematic patch does not reach.
The fault is now a slip in layout/core.py, node S's lead dropped on the first strip (IN) instead
of the tenth, rebuilt with `make layout`; the reset-mode margin reads -13 to -63 deg with it and
the pm bench catches it.

## Model: one pole for the charge amplifier
The first model gave the charge amplifier one closed-loop pole. Against the model bench's AC
transfer it left 11 % of relative error near 10 MHz, because the main loop (76 deg of margin) has
a second pole close enough to bend the phase. The model now fits both poles of the closed loop,
within 2.4 % up to 20 MHz at every corner.

## Model: the shaper as CR times a double pole
A shaper fitted as a CR stage times a separate double pole left 13 to 27 % of relative error,
because the CR stage is loaded by the Sallen-Key input and the two are one network, and because
the Sallen-Key feedthrough puts a notch near 6 MHz. The model now fits a rational transfer of the
lowest order that comes within 5 % from 10 kHz to 10 MHz (4 zeros and 5 poles here; the ideal
CR-RC^2 of the tests needs 1 and 3). The peak then agrees with the transistor chain within 0.2 to
0.35 %.

## Model: loop gain beyond resolution at ff_hot
The loop gain comes from the fall of the charge gain between 2, 4 and 8 pF. At ff_hot the fall is
smaller than the fit's error and the slope came out negative. The slope is now bounded at zero,
so the model takes the loop gain as infinite there, which changes the charge gain by less than
0.01 %.

## Co-simulated sequencer: time reversal with a short output delay
With the sequencer's logic in d_cosim and an output delay of 0.3 ns, runs at tt and ss_cold
stopped with "time reversal" errors from the co-simulator. d_cosim cut ngspice's step back to an
output inside the step, ngspice then rejected the step, and the logic was left ahead of ngspice.
The logic's outputs now leave 2 ns after the clock edge, the decks' step limit, so no step is cut.
The 100 MHz clock is made inside the logic for the same reason.

## Co-simulated sequencer: one Icarus run a process
Icarus through ngspice's ivlng runs one simulation in an ngspice process. The recovery deck's
second transient then ran with a logic that had no ports. The logic runs as a Verilator model,
which is built anew for each transient.

## Co-simulated sequencer: the switch open at the operating point
d_cosim holds every output at 0 until its first step, so RST read low at the operating point and
the reset switch was open, where the transistor sequencer held it closed. RST and BUSY now leave
the logic inverted and are inverted back at the instance.

## Co-simulated sequencer: no logic current
The co-simulated logic draws no supply current, and function.idd_ma read 23.4 uA low. The function
deck now clocks the sequencer's cells beside the channel through the window that idd_ma is taken
from (doc/ci.md).

## Window bench: the reset depth read low, and read correctly the offset row failed
The window bench walked OUT to each threshold with 1 nA into IN that kept flowing through both
window resets, so OUT was released a few mV toward the threshold that tripped and the bench took
that level as the baseline; the full-scale step was also taken across 0.3 us of drift. Both made
the reset depth look smaller. The approach current is now gated off by BUSY (OUT is flat from the
trip to the end of the reset), the step is the difference of straight lines fitted before and after
the event, and the baseline is a line fitted after the reset. Read this way with the window of
(2/31) VREF = 64.5 mV, the schematic gave window_reset_offset 4.046 full-scale steps at ss_cold
(limit 4; 3.659 at tt), and the released baseline sat 7 mV above the window's centre there
(distances 58.5 and 72.7 mV to the two thresholds). Fix: R_x from 31 to 33 segments, d = (2/33)
VREF = 60.6 mV. The schematic then gives window_reset_offset 3.935 at ss_cold, 3.563 at tt and
3.314 at ff_hot, and window_hold_offset 1.075 at ff_hot (at least 1), runs
`signoff sim signoff/clezta.toml window --corner C --samples 0`.

## Supply current: the co-simulated sequencer drew none
The function deck clocked a copy of the sequencer's 66 cells beside the channel so that idd_ma held
the logic's current; that copy cost about 10 core-minutes a run. The supply current now comes from
benches/idle.spice: the whole channel with the synthesised sequencer on transistors, the clock
running and no event, averaged over 2.5 to 3.0 us after power-up and blanking. It reads 0.749 mA at
tt (schematic window and comparators, extracted core), against 0.758 mA from the function deck's
copy.

## Flow: outputs timed for 20 fF
The flow's constraints loaded every output with 20 fF, while HIT and BUSY drive 1 pF pins and RST
about 25 fF (the switch driver's gate and its wire). The routed netlist then put weak
clkdlybuf4s15_1 delay buffers on HIT and BUSY. flow/constraint.sdc now gives each output its real
load, and the flow puts buf_8 on HIT and BUSY (slack slow 0.630 ns, fast 0.158 ns, 0 violations).

## Co-simulation: boundary cells drifted from the routed netlist
spice/seq_cosim.spice drove RST through an and2_0 and HIT and BUSY through buf_4, the cells of the
Yosys netlist, while the routed netlist has clkdlybuf4s15_1 on the inputs and on RST and buf_8 on
HIT and BUSY; the gates bench also simulated the Yosys netlist rather than the routed one. The
co-simulation now uses the routed netlist's cells, flow/boundary.py compares them in every flow run
(tests/test_boundary.py), and the gates bench runs the flow and simulates its 6_final.v. The window
figures moved by at most 0.005 full-scale steps.

## Model: window requests too early
Once the model read the window from each corner's runs, it counted one hit more than the
transistors at every corner on the rate bench's train (17/16, 17/16, 18/17 at tt, ss_cold and
ff_hot). Its window requests came 40 to 90 ns before the transistors': it put each charge on OUT
at once, and its window comparators had no delay. The model now ramps each charge onto OUT over the
80 ns collection time through the amplifier's fitted poles, and takes each window comparator's
delay for a photon-like edge from a run at the corner (31 to 37 ns). rate_agreement then reads
16/16, 16/16 and 17/16.

## Model: the offsets deck drove RST unlike the channel
The deck that reads OUT's release level drove RST from a 100 Ohm source with 1 ns edges; OUT was
released 2.2 mV higher at tt than in the channel, so the window's trip distances were read about
2 mV off, and the 1 Mcps train counted 52 hits and 51 resets in the model against 55 and 48. The
model's decks now drive RST through the channel's own output cell with its load.

## Model: a drain of late charge during a reset, tried and dropped
A photon that arrives in the last 90 ns of a reset keeps about a third of its charge on the
transistors and none in the model. Draining the late charge with a time constant from the release
deck (78 to 128 ns) made the counts worse (ff_hot resets 11 against 10, ss_cold hits 17 against
16, the 1 Mcps train 50 hits against 55) and was dropped. This is the one-hit difference at ff_hot.

## Crossing summary: benches swept in temperature read as silent
The first full `make crossings` run listed pm and local as giving no figures at every corner:
crossings/summary.py skipped every bench line with an `at` point (temp=0, temp=70), and those two
benches print only such lines. The summary now reads them (tests/test_crossings_summary.py), and
was written again from the same logs; every bench had given its figures.

## The flow ran twice in CI
The first cut of the routed gate-level run had the gates bench route the sequencer in its own
folder and then simulate 6_final.v, while the flow bench routed it again for its timing: two flow
runs of about 1.5 minutes on two threads each. The flow bench now runs the logic bench on its own
routed netlist and prints gates_failures, which row logic_gates reads; the gates bench is gone.

## Hold: the tripping photon's tail rang through the Sallen-Key stage
The first hold had one switch, on the CR node. The photon that trips the window is still 22 mV
(ss_cold) on the shaper when the reset starts 400 ns later, and with the CR node held the
Sallen-Key stage rang out from that state through its two poles (Q 0.68): 2.2 mV of undershoot,
and 2.59 % of the full-scale peak left when blanking ended (recovery bench, ss_cold, 890 ns of dead
time). A second switch, on the stage's middle node, turns it into the single pole R2 C2 while held,
and the tail is gone within 200 ns.

## Hold: the dummies took their charge through the switches
With the dummies' gate driven by the first inverter of the hold driver, they turned on before the
switches opened, drew their channel charge through the still-closed switches from VREF, and each
switch's release then left about 0.6 mV on its node: a 0.3 mV dip of the shaper (2.6 % of the
full-scale peak) decaying over 0.5 us (hold bench, tt). The dummies' gate is now taken from the
switches' gate through a third inverter, so they draw their charge from the held nodes once the
switches are open; the release now moves the shaper by about 5 uV.

## Recovery at the end of blanking at ss_cold: three attempts, still 1.19 %
The residual when blanking ends has two parts at ss_cold: the leakage level that the hold removes
(2.5 % of the full-scale peak with 100 pA) returns through the shaper's three poles and still lacks
about 0.7 % of it 430 ns after HOLD opens, and OUT still settles by a few hundred uV after the reset
switch opens, as the reset path's distributed charge flows out, which the shaper sees once HOLD
opens. The attempts, each with the recovery bench at ss_cold: the CR-node switch alone, 2.59 %; the
middle-node switch and the dummies' drive order, 1.46 % (reset 410, settle 50, blanking 430 ns);
the split of the same 89 clocks, 1.19 % at best (360 / 100 / 430 ns; 340 / 120 / 430 gave 1.41 %,
380 / 80 / 430 gave 1.36 %). A release of the CR node at the end of the reset pulse and of the middle
node at the end of settling was tried too and read 2.5 %. 99 clocks (380 / 120 / 490 ns) meet the
row with 0.81 %, but the model's count loss at ff_hot then reads 20.1 % at 250 kcps and 5.0 % at
10 kcps, over their limits, so the 89 clocks were kept and recovery_blank_end stays in
signoff/pending. The lin bench shows what it costs a photon: one that arrives as blanking ends
peaks within 0.3 % of the line at ss_cold, because the residual has mostly decayed by its peak.

## Count loss at ss_cold read the untrimmed threshold
Against the nominal threshold (VTHR less VREF over the peak per electron, 25.0 keV at ss_cold) the
model lost 15.3 % at 10 kcps at ss_cold, 12.4 % of it photons of 25 to 28.5 keV that the
discriminator never fires on: with 100 pA into IN its trip sits at 28.5 keV, from the shaper's
baseline offset and leakage shift. That is the untrimmed threshold (signoff/pending,
threshold_dispersion_untrimmed), not a loss to the rate, so the count-loss rows take the photons
that the corner's discriminator counts alone, and the loss against the nominal threshold is
printed beside them. Trains of 2000 photons left the 10 kcps figure about 0.5 % apart between
neighbouring phase lengths; the trains are 6000 photons long.

## Sequencer: a tie cell in the reset synchroniser
The release synchroniser on RST_N first took a constant 1 into its first flip-flop. Yosys made that
a conb_1 tie cell, whose netlist holds a resistor, and scripts/seq_netlist.py refuses a cell with a
device other than a FET. The first flip-flop now takes RST_N itself, which is high whenever it is
out of reset.

## Logic bench: the kit's cell models leave a macro undefined
The runner's new check for undefined macros failed the gate-level run on UNIT_DELAY, which the
kit's cell models leave undefined on purpose. The check now reads the bench file alone.

## Logic bench: cases timed for the old lengths
The first cut of the photon-then-request and the level-across-blanking cases waited fixed times
that only worked with the old 600 ns pulse and 1.5 us blanking. Both now take their timing from the
phase lengths that tests/logic/run.sh reads from rtl/seq.sv.

## Two planted faults that no longer ran
The first fresh-clone CI with the hold failed on two faults. The patch of shaper_hold_body had been
written before the second hold switch and the new driver, and no longer applied. Under
shaper_r2_length the shaper's gain fell so far that no photon of the count-loss trains lay above
the threshold; the model bench stopped on that error, and its printed error voided every figure of
the bench, shaper_peaking's too, so the fault was not caught. The patch now holds both switches'
body, and a count loss that cannot be computed leaves the two count-loss rows unmeasured (they
fail) while the chain's own figures still print. Both faults are caught again.
