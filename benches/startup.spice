* Clezta start-up
.include detector.spice

* supplies ramp from zero in 10 us, through bond wires
VA SA 0 pwl(0 0 10u {vdd})
RA SA NA 0.5
LA NA vdda 2n
RAG vssa NAG 0.5
LAG NAG 0 2n
IREF SA iref pwl(0 0 10u 10u)
RIREF SA iref 10meg

* bias and charge amplifier, switch held closed
XB iref vbn vbnu vdda vssa bias
XD in tst 0 detector
RT tst 0 50
XA in out out rst vbn vdda vssa csa
RRST SA rst 100

* output load: the shaper input capacitor and window inputs
CL out vssa 4p

.control
set num_threads=1
tran 50n 250u 0 200n
wrdata startup.txt v(vbn) v(out)
.endc
.end
