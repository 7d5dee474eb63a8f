* Clezta start-up
.include detector.spice
.include loads.spice
.include ../spice/shaper.spice
.include ../spice/window.spice

* every supply ramps from zero in 10 us, through bond wires
VP SP 0 pwl(0 0 10u {vdd})
RP SP NP 0.5
LP NP vddp 2n
VA SA 0 pwl(0 0 10u {vdd})
RA SA NA 0.5
LA NA vdda 2n
RAG vssa NAG 0.5
LAG NAG 0 2n
VD SD 0 pwl(0 0 10u {vddd})
RD SD ND 0.5
LD ND vddd 2n
RDG vssd NDG 0.5
LDG NDG 0 2n

* reference current ramps with the supply
IREF SA iref pwl(0 0 10u 10u)
RIREF SA iref 10meg

* shaper reference and threshold pins, bypassed on the board
VREFS VREFS 0 1.0
RREF VREFS vref 50
CREF vref 0 100n
VTHRS VTHRS 0 1.005
RTHR VTHRS vthr 1k

* bias and charge amplifier with their loads, switch held closed through 100 Ohm
XB iref vbn vbnu vdda vssa bias
XD in tst 0 detector
RT tst 0 50
XA in out out rst vbn vddp vdda vssa csa
XL out sh vref vthr vbnu vssd vddp vdda vssa vddd vssd loads
RRST SD rst 100

.include integration.spice

.control
set num_threads=1
save v(vbn) v(out)
tran 50n 250u 0 200n
wrdata startup.txt v(vbn) v(out)
.endc
.end
