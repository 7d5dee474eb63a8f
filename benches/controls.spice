* Clezta bench controls
* counting sign high and a 100 ns RST_N, each through 100 Ohm with 0.2 ns edges, and 1 pF on each
* output pin
* The 100 MHz clock has no analog edges: it is made inside the sequencer's co-simulated logic
* (spice/seq_cosim.spice, benches/seq_cosim.v), and CLK is left unconnected here.
.subckt controls CLK RST_N POL HIT BUSY
VPOL POLS 0 {vddd}
RPOL POLS POL 100
VRSTN RSTNS 0 pwl(0 0 100n 0 101n {vddd})
RRSTN RSTNS RST_N 100
CHIT HIT 0 1p
CBUSY BUSY 0 1p
.ends controls
