* Clezta window
.include detector.spice
.include supply.spice
.include pins.spice
.include controls.spice
.include ../spice/shaper.spice
.include ../spice/window.spice
.include ../spice/seq_cosim.spice
.include ../spice/channel.spice

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins

* high threshold: one full-scale electron event at 0.8 us, then OUT ramps up at 25 mV/us from 1.1
* to 3.3 us. The ramp starts inside the power-up blanking, so a trip before 2.2 us is served at
* once and a later one after the reset delay.
* low threshold: one full-scale hole event at 3.9 us, then OUT ramps down at 25 mV/us from 4.2 us
* to the end. The trip falls after the blanking, so it is served after the reset delay.
* -17.8 mV on TEST is a full-scale electron charge.
XDET in tst 0 detector ileak=100p
RTST tsts tst 50
VTST tsts 0 pwl(0 0 0.8u 0 0.88u -17.8m 1.1u -17.8m 3.3u -39.8m 3.9u -39.8m 3.98u -22.0m 4.2u -22.0m 7.6u 12.0m)

XCHAN in iref vref vthr clk rst_n pol hit busy vddp vdda vssa vddd vssd channel
XCTL clk rst_n pol hit busy controls

* direct solver, about 1.5 times faster here than the default one
.option klu
.include integration.spice

.control
set num_threads=1
save v(xchan.out) v(xchan.whi) v(xchan.wlo) v(xchan.rst)
tran 0.2n 7.6u 0 2n
wrdata window.txt v(xchan.out) v(xchan.whi) v(xchan.wlo) v(xchan.rst)
.endc
.end
