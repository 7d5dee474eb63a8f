* Clezta model chain peak
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice

* test step: -17.8 mV on the 0.1 pF test capacitor is a full-scale electron charge
.param qstep=-17.8m

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XA in out out rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads

* reset for 1 us, then one event over the 80 ns collection time at 3 us
VRST rsts 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
RRST rsts rst 100
XD in tst 0 detector
RTST tsts tst 50
VTST tsts 0 pwl(0 0 3u 0 3.08u {qstep})

.include integration.spice

.control
set num_threads=1
save v(sh) v(out)

* with the event, then without it: the difference removes the release's tail
tran 0.2n 4u 0 1n
wrdata model_chain_event.txt v(sh) v(out)
alterparam qstep=0
reset
tran 0.2n 4u 0 1n
wrdata model_chain_quiet.txt v(sh) v(out)
.endc
.end
