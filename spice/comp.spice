* Clezta comparator
.subckt comp INP INN OUT VBN VDDA VDDD VSSA VSSD hyst=1.2 wpair=60
* hyst is the cross-coupled to diode width ratio of the third-stage load: 1.2 (default, discriminator)
* gives about 0.26 mV between the trips on the comp bench's 1 mV/us ramp, the delay of each edge
* included (the static hysteresis is smaller); 4.5 (window) about 1.5 mV. wpair is the input pair width:
* 60 (default, discriminator) for matching, 20 (window) for a lighter load on the charge amplifier.

* input pair, resistor loads
* NMOS input for a common mode from 0.97 V at ss cold to VDDA - 0.2 V at ff hot
* W/L 60/4 in moderate inversion: offset about 0.35 mV rms, input about 0.8 pF
XM1 D1N INP S1 VSSA sky130_fd_pr__nfet_01v8 w={wpair} l=4 nf=1 ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}
XM2 D1P INN S1 VSSA sky130_fd_pr__nfet_01v8 w={wpair} l=4 nf=1 ad={0.29*wpair} as={0.29*wpair} pd={2*wpair+0.58} ps={2*wpair+0.58}
* 90 kOhm of wide high_po: 0.45 V drop, gain about 9, and matching far better than a PMOS load
XR1 VDDA D1N VSSA sky130_fd_pr__res_high_po w=1 l=275
XR2 VDDA D1P VSSA sky130_fd_pr__res_high_po w=1 l=275
XMT1 S1 VBN T1 VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRT1 T1 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20

* second stage, same resistor-loaded form at half the current
XM3 D2N D1P S2 VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM4 D2P D1N S2 VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XR3 VDDA D2N VSSA sky130_fd_pr__res_high_po w=0.35 l=160
XR4 VDDA D2P VSSA sky130_fd_pr__res_high_po w=0.35 l=160
XMT2 S2 VBN T2 VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT2A T2 T2B VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRT2B T2B VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20

* third stage, latch and conversion to a rail-to-rail level on VDDA
* the latch sits behind a gain of about 60, so its load ratio and mismatch move the input trip points little
XM5 D3A D2N S3 VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 D3B D2P S3 VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 S3 VBN T3 VSSA sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRT3A T3 T3B VSSA sky130_fd_pr__res_high_po w=0.35 l=20
XRT3B T3B VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=20
* low-Vt mirrors: their diodes must sit below the second-stage level at 1.71 V
XP1 D3A D3A VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 D3B D3B VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP5 D3B D3A VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={4*hyst} l=1 nf=1 ad={1.16*hyst} as={1.16*hyst} pd={8*hyst+0.58} ps={8*hyst+0.58}
XP6 D3A D3B VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={4*hyst} l=1 nf=1 ad={1.16*hyst} as={1.16*hyst} pd={8*hyst+0.58} ps={8*hyst+0.58}
XP3 A3 D3A VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP4 D3O D3B VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 A3 A3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 D3O A3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverters on VDDD
XI1P OB D3O VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N OB D3O VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI2P OUT OB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N OUT OB VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends comp
