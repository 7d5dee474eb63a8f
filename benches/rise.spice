* Clezta rise time and charge gain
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

* reset for 1 us, then a full-scale electron step with a 1 ns edge at 2 us
VRST rsts 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
RRST rsts rst 100
XD in tst 0 detector
RTST tsts tst 50
VTST tsts 0 pwl(0 0 2u 0 2.001u -17.8m)

.include integration.spice

.control
set num_threads=1
save v(out)
tran 0.2n 2.6u 0 0.5n
wrdata rise.txt v(out)
.endc
.end
