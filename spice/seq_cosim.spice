* Clezta reset sequencer, logic co-simulated
* The sequencer's logic, rtl/seq.sv, runs as a Verilator model in ngspice's d_cosim
* (build/seq_cosim.so, built by `make build` from benches/seq_cosim.v and rtl/seq.sv). The
* analog/digital boundary stays transistor-level:
* - each analog input (RST_N, WHI, WLO, DISC, POL) drives the input of a real sky130_fd_sc_hd__buf_1
*   on VDDD/VSSD, whose output enters the logic through an adc_bridge at half of vddd (10 ps);
* - RST is driven by a real sky130_fd_sc_hd__and2_0 (the cell that drives it in the synthesised
*   netlist, its other input tied high), HIT and BUSY by real sky130_fd_sc_hd__buf_4 (the output
*   drivers of build/seq.spice), each fed from a dac_bridge with 0.1 ns edges;
* - the 100 MHz clock is made inside the logic (benches/seq_cosim.v) at the phase of the bench's
*   former analog clock; the CLK port is kept and left unconnected here.
* The outputs leave the logic 2 ns after the clock edge (the transistor cells took about 0.5 ns).
* d_cosim cuts ngspice's step back to an output that falls more than its delay inside the step; a
* step rejected after that left the logic ahead of ngspice (with Icarus: "time reversal" errors, at
* tt and ss_cold). A delay of at least the decks' 2 ns step limit never cuts the step.
* A clock from an ngspice digital source (d_osc) into the logic gave the same error at tt, with a
* 0.3 ns delay, and is not used.
* Left out against build/seq.spice: the 66 cells' own switching and leakage current on VDDD (about
* 23 uA at idle, mostly the 100 MHz clock) and their kick on the analog parts at each clock edge,
* their input loads on CLK and RST_N, and their gate delays (the logic is zero-delay).
* The cell subcircuits below are the kit's, with junction areas as scripts/seq_netlist.py adds them.

.subckt seq clk rst_n whi wlo disc pol rst hit busy VDDD VSSD

* inputs: real hd cells, then into the logic
XIRSTN rst_n VSSD VSSD VDDD VDDD rst_n_c sky130_fd_sc_hd__buf_1
XIWHI whi VSSD VSSD VDDD VDDD whi_c sky130_fd_sc_hd__buf_1
XIWLO wlo VSSD VSSD VDDD VDDD wlo_c sky130_fd_sc_hd__buf_1
XIDISC disc VSSD VSSD VDDD VDDD disc_c sky130_fd_sc_hd__buf_1
XIPOL pol VSSD VSSD VDDD VDDD pol_c sky130_fd_sc_hd__buf_1
AIN [rst_n_c whi_c wlo_c disc_c pol_c] [rst_n_d whi_d wlo_d disc_d pol_d] seq_in
.model seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* outputs: real hd drivers on VDDD
AOUT [rst_d hit_d busy_d] [rst_c hit_c busy_c] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=0.1n t_fall=0.1n
XORST rst_c VDDD VSSD VSSD VDDD VDDD rst sky130_fd_sc_hd__and2_0
XOHIT hit_c VSSD VSSD VDDD VDDD hit sky130_fd_sc_hd__buf_4
XOBUSY busy_c VSSD VSSD VDDD VDDD busy sky130_fd_sc_hd__buf_4

* the logic: inputs {rst_n, whi, wlo, disc, pol}, outputs {~rst, hit, ~busy}; the clock is inside
ALOGIC [rst_n_d whi_d wlo_d disc_d pol_d] [~rst_d hit_d ~busy_d] seq_logic
.model seq_logic d_cosim simulation="$ROOT/build/seq_cosim.so" delay=2n
.ends seq

.subckt sky130_fd_sc_hd__and2_0 A B VGND VNB VPB VPWR X
X0 a_40_47# B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X1 a_123_47# B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X2 a_40_47# A a_123_47# VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X3 VGND a_40_47# X VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X4 VPWR A a_40_47# VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
X5 VPWR a_40_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
.ends

.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
X1 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
X2 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
X3 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=0.79 l=0.15 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
.ends

.subckt sky130_fd_sc_hd__buf_4 A VGND VNB VPB VPWR X
X0 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X1 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X2 X a_27_47# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X3 VGND a_27_47# X VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X4 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X5 a_27_47# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
X6 X a_27_47# VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X7 a_27_47# A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X8 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
X9 VPWR a_27_47# X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

