* Clezta shaper linearity
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XA in out out rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu hold vddp vdda vssa vddd vssd loads

* the sequencer's phase lengths (rtl/seq.sv): reset pulse, settling with HOLD alone, blanking
.param trst=360n tsettle=100n tblank=430n

* reset for 1 us, then the switch stays open until the two resets at the end, each as the sequencer
* runs it: RST and HOLD for trst, HOLD alone for tsettle, then tblank of blanking
VRST rsts 0 pwl(0 {vddd} 1u {vddd} 1.001u 0
+ 27u 0 27.001u {vddd} {27u+trst} {vddd} {27.001u+trst} 0
+ 30.54u 0 30.541u {vddd} {30.54u+trst} {vddd} {30.541u+trst} 0)
RRST rsts rst 100
VHOLD holds 0 pwl(0 {vddd} {1u+tsettle} {vddd} {1.001u+tsettle} 0
+ 27u 0 27.001u {vddd} {27u+trst+tsettle} {vddd} {27.001u+trst+tsettle} 0
+ 30.54u 0 30.541u {vddd} {30.54u+trst+tsettle} {vddd} {30.541u+trst+tsettle} 0)
RHOLD holds hold 100
CWHOLD hold vssd 20f

* events of 0.5 and 1 full scale of both signs at the centre and at +/- 1.45 full scale, near the
* upper and the lower window edge (the window's trip distances are 1.2 to 1.8 full scale over the
* corners, with the post-reset baseline off the window's centre)
* The first comes 2 us after the release, once the amplifier's release has settled; the events at
* the end of blanking follow at the end of the run. Leakage is zero up to them, because over 25 us
* it would move OUT by 1.4 full scale and blur the three positions. Moves of 1.45 and -2.9 full scale at 9 and 17.5 us set the positions and
* are not measured. -17.8 mV on TEST is a full-scale electron charge.
XD in tst 0 detector ileak=0
VTST tsts 0 pwl(
+ 0 0
+ 3.0u 0.00m 3.08u -17.80m
+ 4.5u -17.80m 4.58u 0.00m
+ 6.0u 0.00m 6.08u 8.90m
+ 7.5u 8.90m 7.58u 0.00m
+ 9.0u 0.00m 9.08u -25.81m
+ 11.5u -25.81m 11.58u -43.61m
+ 13.0u -43.61m 13.08u -25.81m
+ 14.5u -25.81m 14.58u -16.91m
+ 16.0u -16.91m 16.08u -25.81m
+ 17.5u -25.81m 17.58u 25.81m
+ 20.0u 25.81m 20.08u 43.61m
+ 21.5u 43.61m 21.58u 25.81m
+ 23.0u 25.81m 23.08u 16.91m
+ 24.5u 16.91m 24.58u 25.81m)

* events at the end of blanking, with leakage
* 100 pA into IN from 26 us and out of it from 30 us, each switched on 1 us before its reset; a
* full-scale electron event arrives as blanking ends, and a second one at 30.1 us takes OUT 2
* full-scale steps from its baseline before the second reset, as a window trip would
ILEAK 0 in pwl(0 0 26u 0 26.01u 100p 30u 100p 30.01u -100p)
VTSB tstb tsts pwl(0 0
+ {27u+trst+tsettle+tblank} 0 {27.08u+trst+tsettle+tblank} -17.80m
+ 30.1u -17.80m 30.18u -35.60m
+ {30.54u+trst+tsettle+tblank} -35.60m {30.62u+trst+tsettle+tblank} -53.40m)
RTST tstb tst 50

.include integration.spice

.control
set num_threads=1
save v(sh) v(out) v(hold) v(tstb)
tran 0.5n 33.4u 0 2n
wrdata lin.txt v(sh) v(out) v(hold) v(tstb)
.endc
.end
