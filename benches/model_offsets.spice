* Clezta model offsets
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

* reset for 1 us, then the switch stays open; no event. RST is driven as in the channel: the
* sequencer's output cell, sky130_fd_sc_hd__clkdlybuf4s15_1 on VDDD (spice/seq_cosim.spice), and
* 20 fF of wire, as the release pedestal depends on it; IN has the channel's 50 fF of wire
VRST rstc 0 pwl(0 {vddd} 1u {vddd} 1.0001u 0)
XORST rstc vssd vssd vddd vddd rst sky130_fd_sc_hd__clkdlybuf4s15_1
CWRST rst vssd 20f
CWIN in vssa 50f
XD in tst 0 detector ileak={ileak}
VTST tsts 0 dc 0
RTST tsts tst 50

.include integration.spice

.control
set num_threads=1
save v(sh) v(vref) v(out) v(xl.xwindow.vthh) v(xl.xwindow.vthl)

* without leakage: the static baseline, OUT after the release and the window thresholds
tran 0.5n 5u 0 2n
wrdata model_offsets_quiet.txt v(sh) v(vref) v(out) v(xl.xwindow.vthh) v(xl.xwindow.vthl)

* with leakage: the shaper's baseline shift once OUT ramps
alterparam ileak=$&leak
reset
tran 0.5n 5u 0 2n
wrdata model_offsets_leak.txt v(sh) v(vref) v(out) v(xl.xwindow.vthh) v(xl.xwindow.vthl)
.endc
.end
