* Clezta charge amplifier
.subckt csa IN OUT FB RST VBN VDDA VSSA

* input device
* low-Vt: a standard PMOS needs 0.98 V of VSG here and leaves no room below the baseline
* W/L 720/0.5 at 380 uA: weak inversion for gm near 6.5 mS, Cgs about a third of the detector
XM1 X IN VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=720 l=0.5 nf=36 ad=104.4 as=104.4 pd=1512 ps=1512

* sinks at the input drain, 4 x 90 uA copies of the bias unit
* they carry 360 of M1's 380 uA so that M2 runs at 20 uA and node Y has a high impedance
XMS1 X VBN XS1 VSSA sky130_fd_pr__nfet_01v8 w=72 l=2 nf=1 ad=20.9 as=20.9 pd=144.6 ps=144.6
XRS1 XS1 VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=17.8
XMS2 X VBN XS2 VSSA sky130_fd_pr__nfet_01v8 w=72 l=2 nf=1 ad=20.9 as=20.9 pd=144.6 ps=144.6
XRS2 XS2 VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=17.8
XMS3 X VBN XS3 VSSA sky130_fd_pr__nfet_01v8 w=72 l=2 nf=1 ad=20.9 as=20.9 pd=144.6 ps=144.6
XRS3 XS3 VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=17.8
XMS4 X VBN XS4 VSSA sky130_fd_pr__nfet_01v8 w=72 l=2 nf=1 ad=20.9 as=20.9 pd=144.6 ps=144.6
XRS4 XS4 VSSA VSSA sky130_fd_pr__res_high_po w=2.85 l=17.8

* cascode and its two local loops
* M2 at 20 uA in its own well, wide for a small knee: Y comes within 0.3 V of X at ff hot
XM2 Y Q X X sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M3 senses X and drives Q through M4; its VSG is M1's VSD, kept small (weak inversion) so X sits high
XM3 P X VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=100 l=0.5 nf=1 ad=29 as=29 pd=200.6 ps=200.6
XM4 Q G4 P P sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* M6 regulates M4 in the same way as M3 regulates M2
XM6 G4 P VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* local-loop compensation to VDDA, the loops' own reference
* 0.2 pF at Q puts the M3 loop's crossover near 80 MHz, below the pole at X (M1's drain and M3's gate),
* for about 58 deg; 0.1 pF at G4 gives the M6 loop about 59 deg at 180 MHz
XCQ Q VDDA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCG G4 VDDA sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* 20 uA sinks for M4 and M6, two units each
XMQ Q VBN QS VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRQ QS VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=19.5
XMG G4 VBN GS VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRG GS VSSA VSSA sky130_fd_pr__res_high_po w=0.69 l=19.5

* node-Y sink, 20 uA, long and undegenerated for a 0.1 V knee and low flicker noise
* Its drain sits on the cascode below: where Y itself drove it, the drain-gate capacitance
* grew near the knee at ss cold and coupled Y into the filtered VBY, which left a microsecond
* tail of 3 % on a full-scale step at the lower window edge and set the gain near 5000.
XMY YD VBY VSSA VSSA sky130_fd_pr__nfet_01v8 w=128 l=8 nf=1 ad=37.1 as=37.1 pd=256.6 ps=256.6
* its gate bias: a copy of M7 into a half-size diode, filtered to about 200 kHz inside the block
XM7B VBYD VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMYD VBYD VBYD VSSA VSSA sky130_fd_pr__nfet_01v8 w=64 l=8 nf=1 ad=18.6 as=18.6 pd=128.6 ps=128.6
XRYF VBYD VBY VSSA sky130_fd_pr__res_high_po w=0.35 l=190
XCYF VSSA VBY VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* node-Y cascode
* low-Vt 80/1 in weak inversion: a 0.06 V knee and an open-loop gain above 50000 over +/-115 mV at ss cold
XMC Y VBC YD VSSA sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.6 ps=160.6
* its gate bias: another copy of M7 into a half-size low-Vt diode over 17.8 kOhm of high_po
* The resistor holds XMY's drain near 0.18 V, just above its knee, and leaves the rest of the
* room at the lower window edge to the cascode. VBC needs no filter: its noise reaches Y only
* through XMY's r_ds.
XM7C VBC VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCD VBC VBC CD VSSA sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRCD CD VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=17

* compensation at the dominant node, 0.3 pF MIM: crossover near 14 MHz with 65 deg
XCC Y VSSA sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

* source-follower output
* M7 mirrors one bias unit into the gate of M8, which carries 100 uA to drive the shaper's 4 pF
XM7 VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7S VBP VBN M7S VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR7S M7S VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XM8 OUT VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* M9 in its own well: no body effect, so OUT tracks Y one to one
XM9 VSSA Y OUT OUT sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* feedback capacitor, 40 fF MIM, top plate on the input
XCF IN FB sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32

* reset path: IN - R_r - S - switch - FB
* R_r = 1.75 MOhm of high_po sets the reset zero well below the loop crossover at every corner
XRR1 IN RR1 VSSA sky130_fd_pr__res_high_po w=0.35 l=175
XRR2 RR1 RR2 VSSA sky130_fd_pr__res_high_po w=0.35 l=175
XRR3 RR2 RR3 VSSA sky130_fd_pr__res_high_po w=0.35 l=175
XRR4 RR3 RR4 VSSA sky130_fd_pr__res_high_po w=0.35 l=175
XRR5 RR4 RR5 VSSA sky130_fd_pr__res_high_po w=0.35 l=175
XRR6 RR5 RR6 VSSA sky130_fd_pr__res_high_po w=0.35 l=175
XRR7 RR6 RR7 VSSA sky130_fd_pr__res_high_po w=0.35 l=175
XRR8 RR7 RR8 VSSA sky130_fd_pr__res_high_po w=0.35 l=175
XRR9 RR8 RR9 VSSA sky130_fd_pr__res_high_po w=0.35 l=175
XRR10 RR9 S VSSA sky130_fd_pr__res_high_po w=0.35 l=175
* the switch sits on the FB side, so half its channel charge goes to the low-impedance output
XSW S SWG FB VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* half-size dummy on node S takes back the other half
XSD S DG S VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* switch and dummy gate drivers on VDDA: the switch gate must reach VDDA to stay off above 1.5 V
XDP1 SWG RST VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN1 SWG RST VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XDP2 DG SWG VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDN2 DG SWG VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends csa
