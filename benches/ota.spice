* Clezta shaper OTA loop gain
.include supply.spice
.include pins.spice
.include ../spice/shaper.spice
.param inject=1

XSUP vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias

* charge amplifier output stand-in: 1.3 V behind the follower's 300 Ohm
VIN ins 0 1.3
RIN ins in 300
CWIN in vssa 100f

XS in sh fbk vref vbnu vdda vssa shaper
XDISC sh vthr disc vbnu vdda vddd vssa vssd comp
CWSH sh vssa 50f
CDISC disc vssd 10f

* Tian's probes at the FBK/OUT break: series voltage, then shunt current
VI fbk sh dc 0 ac {inject}
II 0 fbk dc 0 ac {1-inject}

.control
set num_threads=1
alterparam inject=1
reset
ac dec 40 1k 1g
let v1 = v(fbk)
let i1 = i(vi)
set first = $curplot
alterparam inject=0
reset
ac dec 40 1k 1g
let loop = -1/(1-1/(2*({$first}.i1*v(fbk)-{$first}.v1*i(vi))+{$first}.v1+i(vi)))
let gain = mag(loop)

* wrapped phase: the margin is read where the loop gain first falls through one
let phase = 180/pi*ph(loop)
meas ac crossover when gain=1 fall=1
meas ac phase_at find phase when gain=1 fall=1
let pm_deg = 180 + phase_at
let fc_mhz = crossover / 1e6

* unity crossings of the loop gain over the whole sweep
let above = gain gt 1
let points = length(above)
let crossings = mean(abs(above[1,points-1] - above[0,points-2])) * (points - 1)

echo "pm_deg = $&pm_deg"
echo "crossings = $&crossings"
echo "fc_mhz = $&fc_mhz"
.endc
.end
