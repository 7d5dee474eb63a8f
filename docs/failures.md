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
