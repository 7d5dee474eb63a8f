* Clezta count rate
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
* TEST carries a Poisson photon train from model.clezta.photon_train, written by
* scripts/rate_events.py (make rate-transistors) into build/rate/rate_events.spice: -17.8 mV per
* full-scale electron charge, each event ramped over the 80 ns CZT collection time, the first
* arrival no earlier than 2.3 us, after the power-up reset and its blanking (as in function.spice).
XDET in tst 0 detector ileak=100p
RTST tsts tst 50
.include ../build/rate/rate_events.spice

XCHAN in iref vref vthr clk rst_n pol hit busy vddp vdda vssa vddd vssd channel
XCTL clk rst_n pol hit busy controls

* direct solver, about 1.5 times faster here than the default one
.option klu
.include integration.spice

.control
set num_threads=1
save v(xchan.sh) v(hit) v(xchan.rst) v(xchan.out) v(tst)
tran 0.2n $&tstop 0 2n
rusage all
wrdata rate.txt v(xchan.sh) v(hit) v(xchan.rst) v(xchan.out) v(tst)
.endc
.end
