* Clezta shaper OTA loop gain
.include supply.spice
.include pins.spice
.include ../spice/shaper.spice
.param inject=1

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias

* charge amplifier output stand-in: 1.3 V behind the follower's 300 Ohm
VIN ins 0 1.3
RIN ins in 300
CWIN in vssa 100f

XS in sh fbk vref vbnu vssd vdda vssa shaper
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
wrdata ota_v.txt re(v(fbk)) im(v(fbk)) re(i(vi)) im(i(vi))
alterparam inject=0
reset
ac dec 40 1k 1g
wrdata ota_i.txt re(v(fbk)) im(v(fbk)) re(i(vi)) im(i(vi))
.endc
.end
