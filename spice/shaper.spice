* Clezta shaper
.subckt shaper IN OUT FBK VREF VBNU VDDA VSSA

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

* unity-gain follower, FBK tied to OUT outside
XOTA SK FBK OUT VBNU VDDA VSSA ota
.ends shaper
