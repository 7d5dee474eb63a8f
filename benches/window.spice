* Clezta window
.include detector.spice
.include supply.spice
.include pins.spice
.include controls.spice
.include ../spice/shaper.spice
.include ../spice/window.spice
.include ../build/seq.spice
.include ../spice/channel.spice
.param side=1

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins

* one full-scale event at 0.8 us, then a 25 mV/us ramp at OUT from 1.1 to 3.3 us
* The ramp starts inside the power-up blanking, so a trip before 2.2 us is served at once and a
* later one after the reset delay. side = 1 moves OUT up to the high threshold with electron
* charge, side = -1 down with holes.
XDET in tst 0 detector ileak=100p
RTST tsts tst 50
VTST tsts 0 pwl(0 0 0.8u 0 0.88u {-side*17.8m} 1.1u {-side*17.8m} 3.3u {-side*39.8m})

XCHAN in iref vref vthr clk rst_n pol hit busy vddp vdda vssa vddd vssd channel
XCTL clk rst_n pol hit busy controls

* direct solver, about 1.5 times faster here than the default one
.option klu

.control
set num_threads=1
save v(xchan.out) v(xchan.whi) v(xchan.wlo) v(xchan.rst)
tran 0.2n 4.6u 0 1n
wrdata window_high.txt v(xchan.out) v(xchan.whi) v(xchan.wlo) v(xchan.rst)
alterparam side=-1
reset
tran 0.2n 4.6u 0 1n
wrdata window_low.txt v(xchan.out) v(xchan.whi) v(xchan.wlo) v(xchan.rst)
.endc
.end
