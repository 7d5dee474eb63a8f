* Clezta shaper
.subckt shaper IN OUT FBK VREF VBNU HOLD VDDA VSSA

* CR-RC^2 at tau = 100 ns as one three-pole network
* with an ideal follower H(s) = s Cd Rd / ((1 + s Cd Rd)(1 + s C2 (R1 + R2) + s^2 R1 R2 C1 C2) + s Rd C2 (1 + s R2 C1)),
* which is s tau / (1 + s tau)^3 when Cd Rd = R2 C1 = R1 C2 = tau and R1 = R2 + Rd
* C2 >= 4 pF then needs R2 + Rd <= 25 kOhm; Rd = 12.5k, Cd = 8p, R2 = 12.5k, C1 = 8p, R1 = 25k, C2 = 4p
* the OTA's closed-loop output resistance 1/gm (about 1.8 kOhm) sits in series with C1, and its mirror
* pole adds delay: with the ideal values the peak reads 9 % low and 20 ns late, so R1 and R2 are trimmed
* on the transistor step at typical to R1 = 18.2k, R2 = 11.4k (C1 = 7.8p, C2 = 4p kept)

* CR differentiator
XCD A IN sky130_fd_pr__cap_mim_m3_1 w=63 l=63
XRD A VREF VSSA sky130_fd_pr__res_high_po w=1.41 l=52.8

* Sallen-Key double pole
XR1 A MID VSSA sky130_fd_pr__res_high_po w=1.41 l=78
XR2 MID SK VSSA sky130_fd_pr__res_high_po w=1.41 l=48.5
XC1 MID OUT sky130_fd_pr__cap_mim_m3_1 w=62.2 l=62.2
XC2 SK VREF sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6

* hold switches, closed while HOLD is high
* On the CR node, Cd charges to the amplifier's new level through the switch, and neither the reset
* step nor the release pedestal reaches the Sallen-Key stage. The second, on its middle node, turns
* the stage into the single pole R2 C2 while held: with the CR node alone held, the tail of the
* photon that tripped the window, still 22 mV when the reset starts at ss, 0 C, rang out through the
* stage's two poles (Q 0.68) and left 2.6 % of the full-scale peak when blanking ended.
* Low-Vt in an isolated p-well with its body on VREF: a standard device with its body on VSSA has
* 0.7 V of drive against a 0.75 V threshold at ss, 0 C, 1.71 V and does not conduct. W/L 24/0.15 in
* four fingers gives 0.55 kOhm there, against the 1 kOhm that keeps a 4 full-scale reset out of the
* shaper and the 7 kOhm of R1 and R2 at the middle node (benches/hold.spice).
XMH A HG VREF VREF sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMM MID HG VREF VREF sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
* half-size dummies on the held nodes, driven in antiphase, take back each switch's charge on that side
XMHD A HB A VREF sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMMD MID HB MID VREF sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold drivers on VDDA: the switch gates must reach VDDA for their 0.7 V of drive
* The dummies' gate HB is taken from the switches' gate HG, so that they take their charge from the
* held nodes only once the switches have opened; driven from the first inverter, they turned on
* before the switches opened, drew their charge through them from VREF, and each switch's release
* left 0.6 mV on its node (0.3 mV, 2.6 % of the full-scale peak, at the shaper).
* W 4/2 for the switches' 90 fF of gate, 2/1 for the dummies' 40 fF: edges under 1 ns
XHP1 HN HOLD VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHN1 HN HOLD VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XHP2 HG HN VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XHN2 HG HN VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XHP3 HB HG VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.29 ps=4.29
XHN3 HB HG VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* unity-gain follower, FBK tied to OUT outside
XOTA SK FBK OUT VBNU VDDA VSSA ota
.ends shaper
