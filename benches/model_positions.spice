* Clezta model gain across the window
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice

* span: the largest IPOS, set by the model bench so that OUT reaches a window edge plus one step
.csparam span=100p

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XA in out out rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads
VRST rst 0 0

* noiseless DC path across Cf: IPOS moves OUT by IPOS x 1 GOhm
XD in tst 0 detector ileak=0
RDC in out 1g noisy=0
IPOS 0 in dc 0
VTST tsts 0 dc 0 ac 1
RTST tsts tst 50

.control
set num_threads=1

* charge gain at 1 MHz at each OUT position, in fractions of the span
foreach part -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1
  let shift = $part * span
  alter ipos dc = $&shift
  op
  let outdc = v(out)
  echo "position $part $&outdc"
  ac lin 1 1meg 1meg
  let gain = mag(v(out))
  echo "gain $part $&gain"
end
.endc
.end
