* Clezta recovery
.include detector.spice
.include supply.spice
.include pins.spice
.include controls.spice
.include ../spice/shaper.spice
.include ../spice/window.spice
.include ../spice/seq_cosim.spice
.include ../spice/channel.spice
.param side=1

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins

* a 3.5 full-scale event at 1.9 us trips the window after the power-up reset's blanking, and the
* reset follows its delay; a full-scale event at 5.2 us gives the peak that the residual is scaled by
* side = 1 is electron charge (OUT up), side = -1 holes; leak is the detector's leakage into IN
.param leak=100p
XDET in tst 0 detector ileak={leak}
RTST tsts tst 50
VTST tsts 0 pwl(0 0 1.9u 0 1.98u {-side*62.3m} 5.2u {-side*62.3m} 5.28u {-side*80.1m})

XCHAN in iref vref vthr clk rst_n pol hit busy vddp vdda vssa vddd vssd channel
XCTL clk rst_n pol hit busy controls

* direct solver, about 1.5 times faster here than the default one
.option klu
.include integration.spice

.control
set num_threads=1
save v(xchan.sh) v(xchan.out) v(xchan.rst) v(busy)
tran 0.2n 5.6u 0 2n
wrdata recovery_electrons_in.txt v(xchan.sh) v(xchan.out) v(xchan.rst) v(busy)
alterparam side=-1
reset
tran 0.2n 5.6u 0 2n
wrdata recovery_holes_in.txt v(xchan.sh) v(xchan.out) v(xchan.rst) v(busy)
alterparam leak=-100p
reset
tran 0.2n 5.6u 0 2n
wrdata recovery_holes_out.txt v(xchan.sh) v(xchan.out) v(xchan.rst) v(busy)
alterparam side=1
reset
tran 0.2n 5.6u 0 2n
wrdata recovery_electrons_out.txt v(xchan.sh) v(xchan.out) v(xchan.rst) v(busy)
.endc
.end
