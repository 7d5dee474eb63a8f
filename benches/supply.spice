* Clezta bench supplies
* each rail from a bypassed bench source through 0.5 Ohm and 2 nH of bond wire
.subckt supply VDDA VSSA VDDD VSSD
VA SA 0 {vdd}
CA SA 0 1n
RA SA NA 0.5
LA NA VDDA 2n
RAG VSSA NAG 0.5
LAG NAG 0 2n

VD SD 0 {vddd}
CD SD 0 1n
RD SD ND 0.5
LD ND VDDD 2n
RDG VSSD NDG 0.5
LDG NDG 0 2n
.ends supply
