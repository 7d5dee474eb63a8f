* Clezta threshold dispersion
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr_pin pins
XB iref vbn vbnu vdda vssa bias
XA in out out rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads

* hold the amplifier in reset through the offset runs, so OUT and the shaper sit still
* Release at 44 us; a full-scale electron charge collected over 80 ns at 47 us gives the gain.
* Leakage is zero: its baseline shift (about 2.3 e- per pA) is the strip's, not the channel's.
VRST rsts 0 pwl(0 {vddd} 44u {vddd} 44.001u 0)
RRST rsts rst 100
XD in tst 0 detector ileak=0
RTST tsts tst 50
VTST tsts 0 pwl(0 0 47u 0 47.08u -17.8m)

* threshold behind 1 kOhm: 10 mV above VREF, down to 10 mV below at 1 mV/us, and back
* The ramp spans more than 10 sigma of the sum of both offsets on either side of VREF.
VTHRS vthrs 0 pwl(0 1.010 3u 1.010 23u 0.990 43u 1.010)
RTHR vthrs vthr 1k

.include integration.spice

.control
set num_threads=1
save v(sh) v(vref) v(vthr) v(xl.disc)
tran 2n 48.5u 0 10n
wrdata dispersion.txt v(sh) v(vref) v(vthr) v(xl.disc)
.endc
.end
