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

* high threshold: a full-scale electron event at 2.4 us, after the power-up blanking, then OUT
* approaches the threshold at 25 mV/us from 2.6 to 4.4 us
* low threshold: a full-scale hole event at 6.2 us, then the approach down from 6.6 to 8.4 us
* -17.8 mV on TEST is a full-scale electron charge.
XDET in tst 0 detector ileak=100p
RTST tsts tst 50
VTST tsts 0 pwl(0 0 2.4u 0 2.48u -17.8m 6.2u -17.8m 6.28u 0)

* approach current, 1 nA of either sign, held off while BUSY is high
* A tester stops the approach when the channel asks for its reset, so that OUT stays flat from
* the trip through the reset and only the leakage flows through the closed switch.
VAPH aph 0 pwl(0 0 2.6u 0 2.61u 1 4.4u 1 4.41u 0)
VAPL apl 0 pwl(0 0 6.6u 0 6.61u 1 8.4u 1 8.41u 0)
BAPP in 0 I = 1n * (v(aph) - v(apl)) * 0.5 * (1 - tanh(20 * (v(busy) - 0.5 * {vddd})))

XCHAN in iref vref vthr clk rst_n pol hit busy vddp vdda vssa vddd vssd channel
XCTL clk rst_n pol hit busy controls

* direct solver, about 1.5 times faster here than the default one
.option klu
.include integration.spice

.control
set num_threads=1
save v(xchan.out) v(xchan.whi) v(xchan.wlo) v(xchan.rst)
tran 0.2n 9.9u 0 2n
wrdata window.txt v(xchan.out) v(xchan.whi) v(xchan.wlo) v(xchan.rst)
.endc
.end
