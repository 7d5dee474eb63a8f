* Clezta shaper OTA
.subckt ota INP INN OUT VBN VDDA VSSA

* input pair, INP on the diode side
* low-Vt in an isolated p-well on the tail: with both inputs at 1.0 V the tail stays 0.5 V above
* VSSA at ss cold, where the degenerated sink needs about 0.4 V
* W/L 200/1 at 23 uA: weak inversion for the largest gm the budget gives, area for matching
XMA DA INP TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=1 ad=58 as=58 pd=400.6 ps=400.6
XMB DB INN TAIL TAIL sky130_fd_pr__nfet_01v8_lvt w=200 l=1 nf=1 ad=58 as=58 pd=400.6 ps=400.6

* cascodes, same well
* they hold both pair drains at the same level, so the systematic offset is set by the mirror alone
XMCA DIODE CASC DA TAIL sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=1 ad=29 as=29 pd=200.6 ps=200.6
XMCB OUT CASC DB TAIL sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=1 ad=29 as=29 pd=200.6 ps=200.6

* cascode bias referred to the tail
* the cascode gate rides on the tail, 3 uA x 70 kOhm above a copy of the cascodes at their current
* density, so the pair keeps 0.15 V of drain-source voltage whatever its VGS; the 300 kOhm feed
* and the 70 kOhm foot are the same poly, and the product does not move with the resistor corner
XRF VDDA CASC VSSA sky130_fd_pr__res_high_po w=0.35 l=290
XMR CASC CASC CS TAIL sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58
XRB CS TAIL VSSA sky130_fd_pr__res_high_po w=0.35 l=67

* mirror load
* W/L 40/4: VSG near VDDA - VREF at typical, and long for a small r_ds term in the systematic offset;
* the diode side stays 0.2 V above the cascode drain at ss cold
XMC DIODE DIODE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMD OUT DIODE VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* tail, five copies of the 10 uA bias unit
XMT1 TAIL VBN TS1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT1 TS1 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XMT2 TAIL VBN TS2 VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT2 TS2 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XMT3 TAIL VBN TS3 VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT3 TS3 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XMT4 TAIL VBN TS4 VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT4 TS4 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XMT5 TAIL VBN TS5 VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT5 TS5 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20

* load compensation, 3 pF MIM
* the Sallen-Key load through C1 and the mirror pole put the follower's crossover at 7..10 MHz
XCL OUT VSSA sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6
.ends ota
