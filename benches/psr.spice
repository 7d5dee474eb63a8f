* Clezta supply rejection
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice

* 1 mV steps with 10 ns edges on the VDDP, VDDA and VDDD sources at 2.5, 4.5 and 6.5 us
XSUP vddp vdda vssa vddd vssd supply stepp=1m stepa=1m stepd=1m tp=2.5u ta=4.5u td=6.5u
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XA in out out rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads

* reset for 1 us, then the switch stays open
* RST stands for the sequencer's output, held at VSSD between resets, so a VDDD step does not
* reach the switch driver through it.
VRST rsts 0 pwl(0 {vddd} 1u {vddd} 1.001u 0)
RRST rsts rst 100

* a full-scale electron event at 8.5 us scales the responses
* The detector's return is on ground for the first run and on the VDDP pin for the second, which
* steps VDDP alone; the 1 mOhm and 1 TOhm pair is swapped between the runs.
XD in tst ret detector ileak=0
RRETGND ret 0 1m
RRETVDDP ret vddp 1T
RTST tsts tst 50
VTST tsts 0 pwl(0 0 8.5u 0 8.58u -17.8m)

.include integration.spice

.control
set num_threads=1
save v(sh) v(out)
tran 0.5n 9.3u 0 2n
wrdata psr.txt v(sh) v(out)

* return the detector to VDDP, then run to the end of the VDDP step's response
alter rretgnd 1T
alter rretvddp 1m
tran 0.5n 4.1u 0 2n
wrdata psr_return.txt v(sh) v(out)
.endc
.end
