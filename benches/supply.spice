* Clezta bench supplies
* each rail from a bypassed bench source through 0.5 Ohm and 2 nH of bond wire
* stepp, stepa and stepd add a step with a 10 ns edge to a source at tp, ta and td (the psr bench);
* split sets VDDP apart from VDDA (the crossing runs)
.subckt supply VDDP VDDA VSSA VDDD VSSD stepp=0 stepa=0 stepd=0 tp=1 ta=1 td=1 split=0
VP SP 0 pwl(0 {vdd+split} {tp} {vdd+split} {tp+10n} {vdd+split+stepp})
CP SP 0 1n
RP SP NP 0.5
LP NP VDDP 2n

VA SA 0 pwl(0 {vdd} {ta} {vdd} {ta+10n} {vdd+stepa})
CA SA 0 1n
RA SA NA 0.5
LA NA VDDA 2n
RAG VSSA NAG 0.5
LAG NAG 0 2n

* the logic rails' wires are damped by 20 Ohm, which caps their impedance above 1.6 GHz
* Undamped, they rang at GHz with every logic edge and tripled the time of a whole-channel run.
VD SD 0 pwl(0 {vddd} {td} {vddd} {td+10n} {vddd+stepd})
CD SD 0 1n
RD SD ND 0.5
LD ND VDDD 2n
RDP ND VDDD 20
RDG VSSD NDG 0.5
LDG NDG 0 2n
RDGP NDG 0 20
.ends supply
