* Clezta charge amplifier loop gain
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice
.param inject=1 reset=0

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XD in tst 0 detector ileak=0
RTST tst 0 50
XA in out fb rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads
VRST rst 0 {reset*vdd}

* DC path across Cf for the open switch: 1 GOhm, noiseless, pole at 4 kHz
RDC in fb 1g noisy=0

* Tian's probes at the FB/OUT break: series voltage, then shunt current
VI fb out dc 0 ac {inject}
II 0 fb dc 0 ac {1-inject}

.control
set num_threads=1

* switch open (0), then closed (1): Tian's series voltage run, then his shunt current run
foreach state 0 1
  alterparam reset=$state
  alterparam inject=1
  reset
  ac dec 40 1k 1g
  set file = pm_{$state}_v.txt
  wrdata $file re(v(fb)) im(v(fb)) re(i(vi)) im(i(vi))
  alterparam inject=0
  reset
  ac dec 40 1k 1g
  set file = pm_{$state}_i.txt
  wrdata $file re(v(fb)) im(v(fb)) re(i(vi)) im(i(vi))
end
.endc
.end
