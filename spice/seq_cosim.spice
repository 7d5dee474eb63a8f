* Clezta reset sequencer, logic co-simulated
* The sequencer's logic, rtl/seq.sv, runs as a Verilator model in ngspice's d_cosim
* (build/seq_cosim.so, built by `make build` from benches/seq_cosim.v and rtl/seq.sv). The
* analog/digital boundary stays transistor-level, with the cells that the routed netlist of
* flow/run.sh (6_final.v) puts on the ports:
* - each analog input (RST_N, WHI, WLO, DISC, POL) drives the input of a real
*   sky130_fd_sc_hd__clkdlybuf4s15_1 on VDDD/VSSD (the flow's input buffer), whose output enters
*   the logic through an adc_bridge at half of vddd (10 ps);
* - RST and HOLD are each driven by a real sky130_fd_sc_hd__clkdlybuf4s15_1, HIT and BUSY by real
*   sky130_fd_sc_hd__buf_8 (the flow's output buffers, sized for the 1 pF pins of flow/constraint.sdc),
*   each fed from a dac_bridge with 0.1 ns edges;
* - the 100 MHz clock is made inside the logic (benches/seq_cosim.v) at the phase of the bench's
*   former analog clock; the CLK port is kept and left unconnected here, so the flow's clock
*   buffers (clkbuf_8) have no counterpart here.
* flow/boundary.py compares these cells with the routed netlist's port cells in every flow run and
* fails the run on a difference.
* The outputs leave the logic 2 ns after the clock edge (the transistor cells took about 0.5 ns).
* d_cosim cuts ngspice's step back to an output that falls more than its delay inside the step; a
* step rejected after that left the logic ahead of ngspice (with Icarus: "time reversal" errors, at
* tt and ss_cold). A delay of at least the decks' 2 ns step limit never cuts the step.
* A clock from an ngspice digital source (d_osc) into the logic gave the same error at tt, with a
* 0.3 ns delay, and is not used.
* Left out against the routed netlist: its inner cells' switching and leakage current on VDDD (the
* idle bench measures it on build/seq.spice) and their kick on the analog parts at each clock edge,
* the clock tree's load on CLK, and the inner cells' gate delays (the logic is zero-delay).
* The cell subcircuits below are the kit's, with junction areas as scripts/seq_netlist.py adds them.

.subckt seq clk rst_n whi wlo disc pol rst hold hit busy VDDD VSSD

* inputs: the flow's input buffers, then into the logic
XIRSTN rst_n VSSD VSSD VDDD VDDD rst_n_c sky130_fd_sc_hd__clkdlybuf4s15_1
XIWHI whi VSSD VSSD VDDD VDDD whi_c sky130_fd_sc_hd__clkdlybuf4s15_1
XIWLO wlo VSSD VSSD VDDD VDDD wlo_c sky130_fd_sc_hd__clkdlybuf4s15_1
XIDISC disc VSSD VSSD VDDD VDDD disc_c sky130_fd_sc_hd__clkdlybuf4s15_1
XIPOL pol VSSD VSSD VDDD VDDD pol_c sky130_fd_sc_hd__clkdlybuf4s15_1
AIN [rst_n_c whi_c wlo_c disc_c pol_c] [rst_n_d whi_d wlo_d disc_d pol_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* outputs: the flow's output buffers on VDDD
AOUT [rst_d hold_d hit_d busy_d] [rst_c hold_c hit_c busy_c] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.1n t_fall=0.1n
XORST rst_c VSSD VSSD VDDD VDDD rst sky130_fd_sc_hd__clkdlybuf4s15_1
XOHOLD hold_c VSSD VSSD VDDD VDDD hold sky130_fd_sc_hd__clkdlybuf4s15_1
XOHIT hit_c VSSD VSSD VDDD VDDD hit sky130_fd_sc_hd__buf_8
XOBUSY busy_c VSSD VSSD VDDD VDDD busy sky130_fd_sc_hd__buf_8

* the logic: inputs {rst_n, whi, wlo, disc, pol}, outputs {~rst, ~hold, hit, ~busy}; the clock is inside
ALOGIC [rst_n_d whi_d wlo_d disc_d pol_d] [~rst_d ~hold_d hit_d ~busy_d] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/seq_cosim.so" delay=2n
.ends seq

.subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X2 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X4 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X6 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X7 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X8 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X9 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X10 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X11 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X12 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X13 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X14 VGND A a_27_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X15 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X16 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X17 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X18 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X19 VPWR A a_27_47# VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X20 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X21 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

.subckt sky130_fd_sc_hd__clkdlybuf4s15_1 A VGND VNB VPB VPWR X
X0 a_394_47# a_282_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X2 VPWR a_27_47# a_282_47# VPB sky130_fd_pr__pfet_01v8_hvt w=0.82 l=0.15 ad=0.2378 as=0.2378 pd=2.22 ps=2.22
X3 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 VGND a_394_47# X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 VPWR a_394_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X6 VGND a_27_47# a_282_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X7 a_394_47# a_282_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends
