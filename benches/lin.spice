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
XL out sh vref vthr vbnu vddp vdda vssa vddd vssd loads

* reset for 1 us, then the switch stays open
VRST rsts 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
RRST rsts rst 100

* events of 0.5 and 1 full scale of both signs at the centre, the upper and the lower window edge
* Leakage is zero here because over 25 us it would move OUT by 1.4 full scale and blur the
* three positions. Moves of 1.45 and -2.9 full scale at 8 and 16.5 us set the positions and
* are not measured. -17.8 mV on TEST is a full-scale electron charge.
XD in tst 0 detector ileak=0
RTST tsts tst 50
VTST tsts 0 pwl(
+ 0 0
+ 2.0u 0.00m 2.08u -17.80m
+ 3.5u -17.80m 3.58u 0.00m
+ 5.0u 0.00m 5.08u 8.90m
+ 6.5u 8.90m 6.58u 0.00m
+ 8.0u 0.00m 8.08u -25.81m
+ 10.5u -25.81m 10.58u -43.61m
+ 12.0u -43.61m 12.08u -25.81m
+ 13.5u -25.81m 13.58u -16.91m
+ 15.0u -16.91m 15.08u -25.81m
+ 16.5u -25.81m 16.58u 25.81m
+ 19.0u 25.81m 19.08u 43.61m
+ 20.5u 43.61m 20.58u 25.81m
+ 22.0u 25.81m 22.08u 16.91m
+ 23.5u 16.91m 23.58u 25.81m)

.control
set num_threads=1
save v(sh) v(out)
tran 0.5n 24.6u 0 2n
wrdata lin.txt v(sh) v(out)
.endc
.end
