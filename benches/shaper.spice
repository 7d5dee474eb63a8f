* Clezta shaper step response
.include supply.spice
.include pins.spice
.include ../spice/shaper.spice

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias

* charge amplifier output stand-in: 1.3 V behind the follower's 300 Ohm, full-scale step at 4 us
VIN ins 0 pwl(0 1.3 4u 1.3 4.001u 1.3445)
RIN ins in 300
CWIN in vssa 100f

XS in sh sh vref vbnu vssd vdda vssa shaper
XDISC sh vthr disc vbnu vdda vddd vssa vssd comp
CWSH sh vssa 50f
CDISC disc vssd 10f

.control
set num_threads=1
save v(sh) v(vref) v(in)
tran 0.5n 5u 0 1n

* baseline after the bias and the CR have settled
meas tran base avg v(sh) from=3.8u to=3.99u
meas tran ref avg v(vref) from=3.8u to=3.99u
meas tran top max v(sh) from=4u to=5u
let offset_mv = (base - ref) * 1e3
let peak_mv = (top - base) * 1e3
let ratio = (top - base) / 44.5m

* peak time as the midpoint of the two crossings 2 uV below the top
* a higher level would also catch the ripple that the discriminator kicks back
let below_uv = (v(sh) - top) * 1e6
meas tran rise when below_uv=-2 rise=1 from=4u
meas tran fall when below_uv=-2 fall=1 from=4u
let peaking_ns = ((rise + fall) / 2 - 4.0005u) * 1e9

echo "offset_mv = $&offset_mv"
echo "peak_mv = $&peak_mv"
echo "peaking_ns = $&peaking_ns"
echo "ratio = $&ratio"
.endc
.end
