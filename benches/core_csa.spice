* Clezta drawn charge amplifier: rise time and charge gain
.include detector.spice
.include supply.spice
.include pins.spice

XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins
XB iref vbn vbnu vdda vssa bias
XA in out out rst vbn vddp vdda vssa csa

* load: the shaper's input network in kit devices, its far end on VREF, and 150 fF of wires and comparator gates
* The drawn netlist holds the input wiring and the reset string's well junction: no capacitor is added at IN.
XCD a out sky130_fd_pr__cap_mim_m3_1 w=63 l=63
XRD a vref vssa sky130_fd_pr__res_high_po w=1.41 l=52.8
XR1 a mid vssa sky130_fd_pr__res_high_po w=1.41 l=78
XC1 mid vref sky130_fd_pr__cap_mim_m3_1 w=62.2 l=62.2
CW out vssa 150f

* reset for 1 us, then a full-scale electron step with a 1 ns edge at 2 us
VRST rsts 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
RRST rsts rst 100
XD in tst 0 detector
RTST tsts tst 50
VTST tsts 0 pwl(0 0 2u 0 2.001u -17.8m)

.include integration.spice

.control
set num_threads=1
save v(out)
tran 0.2n 2.6u 0 0.5n
wrdata rise.txt v(out)
.endc
.end
