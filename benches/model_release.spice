* Clezta model reset release
.include detector.spice
.include supply.spice
.include pins.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice
.include ../spice/seq_cosim.spice

* leakage into IN of the run with leakage, as in the whole-channel decks
.param ileak=0
.csparam leak=100p

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XA in out out rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads

* power-up reset for 1 us; then OUT is taken 1.5 full-scale steps up (1.5 us) and reset for the
* sequencer's 600 ns (2.5 us), then 1.5 steps down (4 us) and reset again (5 us). RST is driven as
* in the channel: the sequencer's output cell, sky130_fd_sc_hd__clkdlybuf4s15_1 on VDDD
* (spice/seq_cosim.spice), and 20 fF of wire; IN has the channel's 50 fF of wire. A 100 Ohm source
* with 1 ns edges instead left OUT 2.2 mV higher after the release at tt.
VRST rstc 0 pwl(0 {vddd} 1u {vddd} 1.0001u 0 2.5u 0 2.5001u {vddd} 3.1u {vddd} 3.1001u 0
+ 5u 0 5.0001u {vddd} 5.6u {vddd} 5.6001u 0)
XORST rstc vssd vssd vddd vddd rst sky130_fd_sc_hd__clkdlybuf4s15_1
CWRST rst vssd 20f
CWIN in vssa 50f
XD in tst 0 detector ileak={ileak}
* -17.8 mV on TEST is one full-scale charge, and moves OUT up; each ramp lasts the 80 ns collection
VTST tsts 0 pwl(0 0 1.5u 0 1.58u -26.7m 4u -26.7m 4.08u 0)
RTST tsts tst 50

.include integration.spice

.control
set num_threads=1
save v(out)

tran 0.5n 6.6u 0 2n
wrdata model_release_quiet.txt v(out)

alterparam ileak=$&leak
reset
tran 0.5n 6.6u 0 2n
wrdata model_release_leak.txt v(out)
.endc
.end
