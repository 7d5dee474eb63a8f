* Clezta charge amplifier loop gain
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice
.param inject=1 reset=0

XSUP vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XD in tst 0 detector ileak=0
RTST tst 0 50
XA in out fb rst vbn vdda vssa csa
XL out sh vref vthr vbnu vdda vssa vddd vssd loads
VRST rst 0 {reset*vdd}

* DC path across Cf for the open switch: 1 GOhm, noiseless, pole at 4 kHz
RDC in fb 1g noisy=0

* Tian's probes at the FB/OUT break: series voltage, then shunt current
VI fb out dc 0 ac {inject}
II 0 fb dc 0 ac {1-inject}

.control
set num_threads=1
foreach state 0 1
  alterparam reset=$state
  alterparam inject=1
  reset
  ac dec 40 1k 1g
  let v1 = v(fb)
  let i1 = i(vi)
  set first = $curplot
  alterparam inject=0
  reset
  ac dec 40 1k 1g
  let loop = -1/(1-1/(2*({$first}.i1*v(fb)-{$first}.v1*i(vi))+{$first}.v1+i(vi)))
  let gain = mag(loop)
  let phase = 180/pi*cph(loop)
  meas ac crossover when gain=1 fall=1
  meas ac phase_at find phase when gain=1 fall=1
  let margin = 180 + phase_at
  let above = gain gt 1
  let points = length(above)
  let changes = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)
  if $state = 0
    echo "pm_deg = $&margin"
    echo "crossings = $&changes"
    let fc = crossover / 1e6
    echo "fc_mhz = $&fc"
  else
    echo "pm_reset_deg = $&margin"
    echo "reset_crossings = $&changes"
  end
end
.endc
.end
