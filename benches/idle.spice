* Clezta idle current
.include detector.spice
.include supply.spice
.include pins.spice
.include controls.spice
.include ../spice/shaper.spice
.include ../spice/window.spice
.include ../build/seq.spice
.include ../spice/channel.spice

* synthesised sequencer on transistors in the channel's place for the logic
.subckt seq clk rst_n whi wlo disc pol rst hold hit busy VDDD VSSD
XCELLS clk rst_n whi wlo disc pol rst hold hit busy VDDD VSSD seq_cells
.ends seq

* supplies and pins
XSUP vddp vdda vssa vddd vssd supply
XPINS iref vref vthr pins

* detector with its leakage, no event
XDET in tst 0 detector ileak=100p
RTST tst 0 50

* 100 MHz clock through 100 Ohm with 0.2 ns edges
VCLKS clks 0 pulse(0 {vddd} 0 0.2n 0.2n 4.8n 10n)
RCLK clks clk 100

XCHAN in iref vref vthr clk rst_n pol hit busy vddp vdda vssa vddd vssd channel
XCTL clk rst_n pol hit busy controls

* direct solver, about 1.5 times faster here than the default one
.option klu
.include integration.spice

.control
set num_threads=1
save v(xchan.out) v(busy) v(xchan.rst) i(v.xsup.vp) i(v.xsup.va) i(v.xsup.vd) i(v.xpins.virefs)
tran 0.2n 3u 0 2n
wrdata idle.txt v(xchan.out) v(busy) v(xchan.rst)

* current that each pin's source delivers: VDDP, VDDA, VDDD and IREF
let vddp_a = -i(v.xsup.vp)
let vdda_a = -i(v.xsup.va)
let vddd_a = -i(v.xsup.vd)
let iref_a = -i(v.xpins.virefs)
wrdata idle_supply.txt vddp_a vdda_a vddd_a iref_a
.endc
.end
