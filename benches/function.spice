* Clezta function
.include detector.spice
.include supply.spice
.include pins.spice
.include controls.spice
.include ../spice/shaper.spice
.include ../spice/window.spice
.include ../spice/seq_cosim.spice
.include ../spice/channel.spice

* supplies and pins
XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins

* detector, leakage of the sign opposite to the count
* Each step of TEST is one event over the 80 ns CZT collection time: -17.8 mV is a full-scale
* electron charge. Three full-scale hole events take OUT past the low threshold at 4.5 us. The
* electron event at 5.5 us comes in the blanking after that reset, once HOLD has opened, and is not
* counted; the one at 6.2 us is, and takes OUT past the high threshold.
XDET in tst 0 detector ileak=100p
RTST tsts tst 50
VTST tsts 0 pwl(
+ 0 0
+ 2.3u 0          2.38u -17.8m
+ 2.9u -17.8m     2.98u -21.36m
+ 3.5u -21.36m    3.58u -3.56m
+ 4.0u -3.56m     4.08u 14.24m
+ 4.5u 14.24m     4.58u 32.04m
+ 5.5u 32.04m     5.58u 14.24m
+ 6.2u 14.24m     6.28u -3.56m)

XCHAN in iref vref vthr clk rst_n pol hit busy vddp vdda vssa vddd vssd channel
XCTL clk rst_n pol hit busy controls

* direct solver, about 1.5 times faster here than the default one
.option klu
.include integration.spice

.control
set num_threads=1
save v(xchan.sh) v(hit) v(xchan.rst) v(xchan.out)
tran 0.2n 8u 0 2n
wrdata function.txt v(xchan.sh) v(hit) v(xchan.rst) v(xchan.out)

* first full-scale peak
meas tran base find v(xchan.sh) at=2.29u
meas tran top max v(xchan.sh) from=2.3u to=2.8u
let peak = (top - base) * 1000
echo "peak_mv = $&peak"
.endc
.end
