* Clezta window reference
.subckt winref VTHH VTHL VREF VBNU VDDP VDDA VSSA

* baseline replica on the input device's supply, four 20 um fingers at its 0.53 uA/um
* R_w sits between drain and gate, so VTHH = B + d with no current source on top
XMR VTHH B VDDP VDDP sky130_fd_pr__pfet_01v8_lvt w=79.6 l=0.5 nf=4 ad=11.5 as=11.5 pd=84.6 ps=84.6
* replica current: 4 bias units at VTHH plus I_w through the window resistors
XMS1 VTHH VBNU SS1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS1 SS1 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XMS2 VTHH VBNU SS2 VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS2 SS2 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XMS3 VTHH VBNU SS3 VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS3 SS3 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XMS4 VTHH VBNU SS4 VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRS4 SS4 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20

* window resistors, 2 + 2 of the 33 segments of R_x: d = (2/33) VREF
XRW1 VTHH WH VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRW2 WH B VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRW3 B WL VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRW4 WL VTHL VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5

* I_w sink, a copy of I_x through a fifth of the bias unit
XMNL VTHL ND SL VSSA sky130_fd_pr__nfet_01v8 w=8 l=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRL1 SL SL1 VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRL2 SL1 SL2 VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRL3 SL2 SL3 VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRL4 SL3 SL4 VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRL5 SL4 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XMND ND ND SD VSSA sky130_fd_pr__nfet_01v8 w=8 l=10 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRD1 SD SD1 VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRD2 SD1 SD2 VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRD3 SD2 SD3 VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRD4 SD3 SD4 VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRD5 SD4 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XMPN ND GX VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* I_x = VREF / R_x, 532 kOhm as 33 segments
* 33 rather than 31 segments: the reset with the offset budget stays under 4 full-scale steps at
* ss_cold, where the post-reset baseline sits 7 mV above the window's centre
XMPX X GX VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=5 l=20 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRX1 X RX1 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX2 RX1 RX2 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX3 RX2 RX3 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX4 RX3 RX4 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX5 RX4 RX5 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX6 RX5 RX6 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX7 RX6 RX7 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX8 RX7 RX8 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX9 RX8 RX9 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX10 RX9 RX10 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX11 RX10 RX11 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX12 RX11 RX12 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX13 RX12 RX13 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX14 RX13 RX14 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX15 RX14 RX15 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX16 RX15 RX16 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX17 RX16 RX17 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX18 RX17 RX18 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX19 RX18 RX19 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX20 RX19 RX20 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX21 RX20 RX21 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX22 RX21 RX22 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX23 RX22 RX23 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX24 RX23 RX24 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX25 RX24 RX25 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX26 RX25 RX26 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX27 RX26 RX27 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX28 RX27 RX28 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX29 RX28 RX29 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX30 RX29 RX30 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX31 RX30 RX31 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX32 RX31 RX32 VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5
XRX33 RX32 VSSA VSSA sky130_fd_pr__res_high_po w=0.7 l=33.5

* loop amplifier, 1 uA tail
XMA OA X SA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB GX VREF SA VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA OA OA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB GX OA VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT SA VBNU ST VSSA sky130_fd_pr__nfet_01v8 w=0.8 l=2 nf=1 ad=0.23 as=0.23 pd=2.18 ps=2.18
XRT ST VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=205
* 3.9 pF MIM with the mirror gates: 70 deg at 1.5 MHz against the 3 MHz pole at X
XCC GX VDDA sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends winref
