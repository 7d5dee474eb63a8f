* Clezta model comparators
.include supply.spice
.include pins.spice

* window thresholds at OUT's level, set by the model bench from its offsets run
.param vthh=1.38
.param vthl=1.25

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias

* discriminator as in benches/comp.spice: SH on INP through 1 kOhm, VTHR on INN
XC inp vthr disc vbnu vdda vddd vssa vssd comp
VINS ins 0 pwl(0 1.000 5u 1.000 15u 1.010 25u 1.000)
RIN ins inp 1k

* high window comparator: OUT on INP behind the follower's 300 Ohm, VTHH on INN through 1 kOhm
XH outh thh whi vbnu vdda vddd vssa vssd comp hyst=4.5 wpair=20
* then a photon's crossing: 30 mV in 80 ns at 30 us (a 0.7 full-scale charge), for the delay
VOUTH ouths 0 pwl(0 {vthh-5m} 5u {vthh-5m} 15u {vthh+5m} 25u {vthh-5m} 30u {vthh-5m} 30.08u {vthh+25m}
+ 33u {vthh+25m} 33.08u {vthh-5m})
ROUTH ouths outh 300
VTHH thhs 0 {vthh}
RTHH thhs thh 1k

* low window comparator: VTHL on INP, OUT on INN
XW thl outl wlo vbnu vdda vddd vssa vssd comp hyst=4.5 wpair=20
VOUTL outls 0 pwl(0 {vthl+5m} 5u {vthl+5m} 15u {vthl-5m} 25u {vthl+5m} 30u {vthl+5m} 30.08u {vthl-25m}
+ 33u {vthl-25m} 33.08u {vthl+5m})
ROUTL outls outl 300
VTHL thls 0 {vthl}
RTHL thls thl 1k

* output loads: 10 fF of wire and a sky130_fd_sc_hd__inv_1 input (its two devices) on each
CDISC disc vssd 10f
XGN1 g1 disc vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP1 g1 disc vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWHI whi vssd 10f
XGN2 g2 whi vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP2 g2 whi vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
CWLO wlo vssd 10f
XGN3 g3 wlo vssd vssd sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
XGP3 g3 wlo vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(inp) v(vthr) v(disc) v(outh) v(thh) v(whi) v(outl) v(thl) v(wlo)
tran 2n 36u 0 2n
wrdata model_comparators.txt v(inp) v(vthr) v(disc) v(outh) v(thh) v(whi) v(outl) v(thl) v(wlo)
.endc
.end
