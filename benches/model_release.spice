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
XL out sh vref vthr vbnu hold vddp vdda vssa vddd vssd loads

* the sequencer's reset pulse and settling (rtl/seq.sv)
.param trst=360n tsettle=100n

* power-up reset for 1 us; then OUT is taken 1.5 full-scale steps up (1.5 us) and reset for the
* sequencer's pulse, released at 3.1 us, then 1.5 steps down (4 us) and reset again, released at
* 5.6 us. RST and HOLD are driven as in the channel: the sequencer's output cells,
* sky130_fd_sc_hd__clkdlybuf4s15_1 on VDDD (spice/seq_cosim.spice), and 20 fF of wire each; IN has
* the channel's 50 fF of wire. A 100 Ohm source with 1 ns edges instead left OUT 2.2 mV higher
* after the release at tt.
VRST rstc 0 pwl(0 {vddd} 1u {vddd} 1.0001u 0 {3.1u-trst} 0 {3.1001u-trst} {vddd} 3.1u {vddd} 3.1001u 0
+ {5.6u-trst} 0 {5.6001u-trst} {vddd} 5.6u {vddd} 5.6001u 0)
XORST rstc vssd vssd vddd vddd rst sky130_fd_sc_hd__clkdlybuf4s15_1
CWRST rst vssd 20f
VHOLD holdc 0 pwl(0 {vddd} {1u+tsettle} {vddd} {1.0001u+tsettle} 0
+ {3.1u-trst} 0 {3.1001u-trst} {vddd} {3.1u+tsettle} {vddd} {3.1001u+tsettle} 0
+ {5.6u-trst} 0 {5.6001u-trst} {vddd} {5.6u+tsettle} {vddd} {5.6001u+tsettle} 0)
XOHOLD holdc vssd vssd vddd vddd hold sky130_fd_sc_hd__clkdlybuf4s15_1
CWHOLD hold vssd 20f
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
