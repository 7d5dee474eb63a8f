* Clezta bias
.subckt bias IREF VBN VBNU VDDA VSSA

* pad series resistor, about 1.4 kOhm, separates the IREF pin from the reference node
XRIN IREF VBNU VSSA sky130_fd_pr__res_high_po w=0.35 l=1

* reference unit, 10 uA from the bench
* W/L 8/2 keeps VGS near 0.75 V and the unit's flicker low; every sink in the channel copies it
XMR VBNU VBNU SR VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 21 kOhm degeneration, 0.21 V at 10 uA: mirror accuracy set by poly matching, not Vt
XRR SR VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20

* RC filter for the charge amplifier's sinks
* 800 kOhm high_po: its noise at VBN falls as 1/(omega C sqrt R) above the corner
XRF1 VBNU FA VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRF2 FA FB VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRF3 FB FC VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRF4 FC VBN VSSA sky130_fd_pr__res_high_po w=0.35 l=200
* 20 pF NMOS gate capacitor, RC about 16 us at typical (limit 25 us for start-up)
XCF1 VSSA VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF2 VSSA VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF3 VSSA VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF4 VSSA VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF5 VSSA VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF6 VSSA VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bias
