* Clezta bench supplies
* each rail from a bypassed bench source through 0.5 Ohm and 2 nH of bond wire
.subckt supply VDDA VSSA VDDD VSSD
VA SA 0 {vdd}
CA SA 0 1n
RA SA NA 0.5
LA NA VDDA 2n
RAG VSSA NAG 0.5
LAG NAG 0 2n

* the logic rails' wires are damped by 20 Ohm, which caps their impedance above 1.6 GHz
* Undamped, they rang at GHz with every logic edge and tripled the time of a whole-channel run.
VD SD 0 {vddd}
CD SD 0 1n
RD SD ND 0.5
LD ND VDDD 2n
RDP ND VDDD 20
RDG VSSD NDG 0.5
LDG NDG 0 2n
RDGP NDG 0 20
.ends supply
