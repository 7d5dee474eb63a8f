* Clezta bench controls
* counting sign high, 100 MHz clock and a 100 ns RST_N, each through 100 Ohm with 0.2 ns edges,
* and 1 pF on each output pin
.subckt controls CLK RST_N POL HIT BUSY
VPOL POLS 0 {vddd}
RPOL POLS POL 100
VCLK CLKS 0 pulse(0 {vddd} 0 0.2n 0.2n 4.8n 10n)
RCLK CLKS CLK 100
VRSTN RSTNS 0 pwl(0 0 100n 0 101n {vddd})
RRSTN RSTNS RST_N 100
CHIT HIT 0 1p
CBUSY BUSY 0 1p
.ends controls
