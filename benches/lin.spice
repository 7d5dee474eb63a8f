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
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads

* reset for 1 us, then the switch stays open
VRST rsts 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
RRST rsts rst 100

* events of 0.5 and 1 full scale of both signs at the centre and at +/- 1.45 full scale, near the
* upper and the lower window edge (the window's trip distances are 1.2 to 1.8 full scale over the
* corners, with the post-reset baseline off the window's centre)
* The first comes 2 us after the release: the sequencer blanks the first 1.5 us after a reset, and
* the charge amplifier's release pedestal still moves the shaper by about 0.5 mV 1 us after it.
* Leakage is zero here because over 25 us it would move OUT by 1.4 full scale and blur the
* three positions. Moves of 1.45 and -2.9 full scale at 9 and 17.5 us set the positions and
* are not measured. -17.8 mV on TEST is a full-scale electron charge.
XD in tst 0 detector ileak=0
RTST tsts tst 50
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

.include integration.spice

.control
set num_threads=1
save v(sh) v(out)
tran 0.5n 25.6u 0 2n
wrdata lin.txt v(sh) v(out)
.endc
.end
